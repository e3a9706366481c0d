* plateau: gm of the degenerated RF device against Vgs, with vb_rf marked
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
XBIAS vdd 0 vb_lna vb_cas vb_rf vb_lo vb_bleed vb_sf vb_sink bias

* a copy of the mixer's RF device and its coil, drain held at 0.45 V, under the
* switch common node's level (design review F9)
VGATE gate 0 0.9
VDRAIN drain 0 0.45
XMRF drain gate source 0 sg13_lv_nmos w=20u l=0.13u ng=12
XLM source 0 coil l=1.5n

.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.dc vgate 0.5 1.3 5m
.control
set wr_singlescale
set wr_vecnames
run
let id = -i(vdrain)
wrdata plateau.txt id v(vb_rf)
.endc
.end
