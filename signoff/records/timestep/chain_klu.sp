* chain bench with the KLU solver, for the time-step study
* typical corner, so that the deck runs by hand; signoff puts its own corner in place
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.include ../../../build/xschem/lna.spice
.include ../../../build/xschem/mixer.spice
.include ../../../build/xschem/bias.spice
.include ../../../build/xschem/ifbuf.spice
.include ../../../spice/coil.spice
.include ../../../spice/frontend.spice
.include ../../../benches/ports.spice

* -40 dBm available from 100 ohm differential: 8.94 mV peak EMF
.param prf=-40
.param vrf={sqrt(8*100*1e-3*10**(prf/10))/2}
VDD vdd 0 {vdd}
VRFP rf_src_p 0 dc 0 sin(0 {vrf} 2.46e9)
VRFN rf_src_n 0 dc 0 sin(0 {-vrf} 2.46e9)
RRFP rf_src_p rf_p 50
RRFN rf_src_n rf_n 50

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

.option method=gear reltol=1e-4 klu
.tran 10p 250n 0 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata chain.txt v(rf_p) v(rf_n) v(if_p) v(if_n) i(vdd)
.endc
.end
