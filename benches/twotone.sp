* twotone: chain intermodulation, tones at 2.460 and 2.461 GHz, LO running
* typical corner, so that the deck runs by hand; signoff puts its own corner in place
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.include ../build/xschem/lna.spice
.include ../build/xschem/mixer.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/ifbuf.spice
.include ../spice/coil.spice
.include ../spice/frontend.spice
.include ports.spice

* prf is the power available from 100 ohm differential, a tone
.param prf=-50
.param vrf={sqrt(8*100*1e-3*10**(prf/10))/2}
VDD vdd 0 {vdd}
VRFP1 rf_src_p rf_mid_p dc 0 sin(0 {vrf} 2.460e9)
VRFP2 rf_mid_p 0 dc 0 sin(0 {vrf} 2.461e9)
VRFN1 rf_src_n rf_mid_n dc 0 sin(0 {-vrf} 2.460e9)
VRFN2 rf_mid_n 0 dc 0 sin(0 {-vrf} 2.461e9)
RRFP rf_src_p rf_p 50
RRFN rf_src_n rf_n 50

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

* 450 ns for the IF coupling to settle, then a 1 us window on a 1 MHz grid
.option method=gear reltol=1e-4
.tran 10p 1.45u 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(if_p) v(if_n)
run
wrdata twotone.txt v(rf_src_p) v(rf_src_n) v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
