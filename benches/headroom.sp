* headroom: device margins over LO periods, LO running, no RF
* 260 ns after the LO starts, so that the IF coupling has settled (five of its time constants)
.include ../spice/coil.spice
.include ../spice/frontend.spice
.include ports.spice

VDD vdd 0 {vdd}
XRF rf_p rf_n terminated

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

.option method=gear reltol=1e-4
.tran 10p 300n 260n 10p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(if_p) v(if_n) v(xdut.lna_p) v(xdut.lna_n) v(xdut.xlna.d_p) v(xdut.xlna.d_n) v(xdut.lsrc_p) v(xdut.lsrc_n) v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmix.cn_p) v(xdut.xmix.cn_n) v(xdut.msrc_p) v(xdut.msrc_n) v(xdut.xmix.lg_p) v(xdut.xmix.lg_n)
save v(xdut.vb_rf) v(xdut.vb_sf) v(xdut.vb_lo) v(xdut.vb_lna) v(xdut.vb_bleed) v(xdut.xbias.sfs)
save @n.xdut.xmix.xmrp.nsg13_lv_nmos[vdss]
save @n.xdut.xmix.xmrn.nsg13_lv_nmos[vdss]
save @n.xdut.xmix.xmrp.nsg13_lv_nmos[ids]
save @n.xdut.xmix.xmrn.nsg13_lv_nmos[ids]
save @n.xdut.xmix.xms1.nsg13_lv_nmos[ids]
save @n.xdut.xmix.xms2.nsg13_lv_nmos[ids]
save @n.xdut.xmix.xms3.nsg13_lv_nmos[ids]
save @n.xdut.xmix.xms4.nsg13_lv_nmos[ids]
run
wrdata headroom.txt v(vdd) v(xdut.vb_rf) v(xdut.vb_sf) v(xdut.vb_lo) v(xdut.vb_lna) v(xdut.vb_bleed) v(xdut.xbias.sfs) v(if_p) v(if_n) v(xdut.lna_p) v(xdut.lna_n) v(xdut.xlna.d_p) v(xdut.xlna.d_n) v(xdut.lsrc_p) v(xdut.lsrc_n) v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmix.cn_p) v(xdut.xmix.cn_n) v(xdut.msrc_p) v(xdut.msrc_n) v(xdut.xmix.lg_p) v(xdut.xmix.lg_n) @n.xdut.xmix.xmrp.nsg13_lv_nmos[vdss] @n.xdut.xmix.xmrn.nsg13_lv_nmos[vdss] @n.xdut.xmix.xmrp.nsg13_lv_nmos[ids] @n.xdut.xmix.xmrn.nsg13_lv_nmos[ids] @n.xdut.xmix.xms1.nsg13_lv_nmos[ids] @n.xdut.xmix.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix.xms3.nsg13_lv_nmos[ids] @n.xdut.xmix.xms4.nsg13_lv_nmos[ids]
.endc
.end
