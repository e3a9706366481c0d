* model fit, LNA: two tones 20 MHz apart from the 100 ohm source, the mixer as load with its LO at rest
.include header.spice
.include cells.spice
.include coil.spice
.include ports.spice

* prf is the power available from 100 ohm differential, a tone
.param prf=-44
.param vrf={sqrt(8*100*1e-3*10**(prf/10))/2}
VDD vdd 0 {vdd}
VRFP1 rf_src_p rf_mid_p dc 0 sin(0 {vrf} 2.46e9)
VRFP2 rf_mid_p 0 dc 0 sin(0 {vrf} 2.48e9)
VRFN1 rf_src_n rf_mid_n dc 0 sin(0 {-vrf} 2.46e9)
VRFN2 rf_mid_n 0 dc 0 sin(0 {-vrf} 2.48e9)
RRFP rf_src_p rf_p 50
RRFN rf_src_n rf_n 50

XLNA vdd 0 lin_p lin_n lsrc_p lsrc_n lna_p lna_n vb_lna vb_cas lna
XLG1 rf_p lin_p coil l=8.7n
XLG2 rf_n lin_n coil l=8.7n
XLS1 lsrc_p 0 coil l=0.5n
XLS2 lsrc_n 0 coil l=0.5n
XMIX vdd 0 lna_p lna_n lo_p lo_n mix_p mix_n msrc_p msrc_n vb_rf vb_lo vb_bleed mixer
XLM1 msrc_p 0 coil l=1.5n
XLM2 msrc_n 0 coil l=1.5n
XBUF vdd 0 mix_p mix_n if_p if_n vb_sf vb_sink ifbuf
XBIAS vdd 0 vb_lna vb_cas vb_rf vb_lo vb_bleed vb_sf vb_sink bias
XLO lo_p lo_n terminated
XIF if_p if_n if_load

* probe of the output impedance, open in the transient
IZOUT lna_p lna_n dc 0 ac 1

* 15 ns to settle, then a 50 ns window that holds whole periods of every tone
.option method=gear reltol=1e-6 vntol=1e-10 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
ac lin 3 2.44g 2.48g
let zr = real(v(lna_p) - v(lna_n))
let zi = imag(v(lna_p) - v(lna_n))
wrdata lna_zout.txt zr zi
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(lna_p) v(lna_n)
foreach level -44 -38
  alterparam prf = $level
  reset
  tran 10p 65n 0 10p
  wrdata lna_tones_$level v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(lna_p) v(lna_n)
end
.endc
.end
