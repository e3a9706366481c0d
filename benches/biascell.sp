* biascell: the bias cell alone, its supply stepped 20 mV either side of the corner's vdd
* typical corner, so that the deck runs by hand; signoff puts its own corner in place
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.include ../build/xschem/bias.spice

VDD vdd0 0 {vdd}
VSTEP vdd vdd0 0
XB vdd 0 vb_lna vb_cas vb_rf vb_lo vb_bleed vb_sf vb_sink bias

.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
dc VSTEP -20m 20m 5m
wrdata biascell.txt v(vdd) v(vb_rf) v(vb_sf) v(vb_bleed) v(vb_lna)
.endc
.end
