* chainnoise: DSB noise figure of the whole chain, an estimate from .noise with the conversion gain from a short transient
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

* ngspice has no periodic noise analysis, so the clocked mixer's noise is an
* estimate from two .noise runs with the LO at rest (lo_drive's sources sit at
* 0 V behind their 50 ohm). The first refers the noise at the RF pair's drains
* near 2.45 GHz to the source EMF, and the switches carry it to the IF from
* both sidebands. The second takes the noise of the loads, switches and
* followers at the IF output at 10 MHz. It counts the switch noise in full,
* because at rest both switches of a pair conduct, so the estimate errs high.
* The transient runs the LO for the gain from the EMF to the IF output.

* -40 dBm available from 100 ohm differential: 8.94 mV peak EMF
.param prf=-40
.param vrf={sqrt(8*100*1e-3*10**(prf/10))}
VDD vdd 0 {vdd}

* the source resistors are noiseless here; the post script adds them at 290 K
VIN rf_src_p rf_src_n dc 0 ac 1 sin(0 {vrf} 2.46e9)
RRFP rf_src_p rf_p 50 noisy=0
RRFN rf_src_n rf_n 50 noisy=0
RCM rf_src_n 0 1meg noisy=0

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* RF pair's drains, LO at rest
noise v(xdut.xmix.cn_p,xdut.xmix.cn_n) vin lin 3 2.44e9 2.46e9
setplot noise1
wrdata chainnoise_rf.txt inoise_spectrum onoise_spectrum

* IF output, LO at rest
noise v(if_p,if_n) vin lin 3 9e6 11e6
setplot noise3
wrdata chainnoise_if.txt onoise_spectrum

* conversion gain, LO running
save v(rf_src_p) v(rf_src_n) v(if_p) v(if_n)
tran 10p 250n 140n 10p
wrdata chainnoise_tran.txt v(rf_src_p,rf_src_n) v(if_p,if_n)
.endc
.end
