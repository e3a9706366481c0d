* frontend: anise-downmix top level, the four cells and the off-core coils
.subckt frontend vdd vss rf_p rf_n lo_p lo_n if_p if_n

* LNA with its gate and source coils
XLNA vdd vss lin_p lin_n lsrc_p lsrc_n lna_p lna_n vb_lna vb_cas lna
XLG1 rf_p lin_p coil l=8.7n
XLG2 rf_n lin_n coil l=8.7n
XLS1 lsrc_p vss coil l=0.5n
XLS2 lsrc_n vss coil l=0.5n

* mixer with its degeneration coils
XMIX vdd vss lna_p lna_n lo_p lo_n mix_p mix_n msrc_p msrc_n vb_rf vb_lo vb_bleed mixer
XLM1 msrc_p vss coil l=1.5n
XLM2 msrc_n vss coil l=1.5n

XBUF vdd vss mix_p mix_n if_p if_n vb_sf vb_sink ifbuf
XBIAS vdd vss vb_lna vb_cas vb_rf vb_lo vb_bleed vb_sf vb_sink bias
.ends frontend
