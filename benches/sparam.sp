* sparam: differential input match from 2.25 to 2.65 GHz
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

VDD vdd 0 {vdd}
VRFP rf_src_p 0 dc 0 ac 0.5
VRFN rf_src_n 0 dc 0 ac 0.5 180
RRFP rf_src_p rf_p 50
RRFN rf_src_n rf_n 50

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n terminated
XIF if_p if_n if_load

.ac lin 41 2.25e9 2.65e9
.control
set wr_singlescale
set wr_vecnames
run
let iin = -i(vrfp)
let ilna = (l.xdut.xlg1.l1#branch - l.xdut.xlg2.l1#branch)/2
wrdata sparam.txt v(rf_p) v(rf_n) iin v(xdut.lin_p) v(xdut.lin_n) ilna v(xdut.lna_p) v(xdut.lna_n)
.endc
.end
