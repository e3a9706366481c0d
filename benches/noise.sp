* noise: LNA noise figure at 2.45 GHz, loaded by the mixer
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

* the source resistors are noiseless here; the post script adds them at 290 K
VDD vdd 0 {vdd}
VIN rf_src_p rf_src_n dc 0 ac 1
RRFP rf_src_p rf_p 50 noisy=0
RRFN rf_src_n rf_n 50 noisy=0
RCM rf_src_n 0 1meg noisy=0

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n terminated
XIF if_p if_n if_load

.noise v(xdut.lna_p,xdut.lna_n) vin lin 3 2.4e9 2.5e9
.control
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
