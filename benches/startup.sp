* startup: supply ramps of 1 us and 100 us from 0 V, every node at 0 V, LO at rest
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

* two copies of the front end, one on each ramp
VDDF vddf 0 pwl(0 0 1u {vdd})
VDDS vdds 0 pwl(0 0 100u {vdd})
XFAST vddf 0 rf_fp rf_fn lo_fp lo_fn if_fp if_fn frontend
XSLOW vdds 0 rf_sp rf_sn lo_sp lo_sn if_sp if_sn frontend

XRFF rf_fp rf_fn terminated
XLOF lo_fp lo_fn terminated
XIFF if_fp if_fn if_load
XRFS rf_sp rf_sn terminated
XLOS lo_sp lo_sn terminated
XIFS if_sp if_sn if_load

.option method=gear reltol=1e-4
.tran 5n 130u 0 20n uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vddf) v(vdds) i(vddf) i(vdds)
.endc
.end
