* psrr: 20 mV at 10 MHz on the supply, LO running, no RF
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

VDD vdd 0 dc {vdd} sin({vdd} 20m 10e6)
XRF rf_p rf_n terminated

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

* 300 ns of settling: the IF coupling's decay must not read as ripple
.option method=gear reltol=1e-4
.tran 10p 400n 0 10p
.control
set wr_singlescale
set wr_vecnames
run
wrdata psrr.txt v(if_p) v(if_n) v(vdd) v(xdut.xmix.g_p) v(xdut.xmix.g_n)
.endc
.end
