* rfpair: two-tone intercept of the degenerated RF device against its gate bias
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

* A copy of the mixer's RF device and its coil, drain held near the common
* node's level (vb_lo, about 0.1 V under vdd, less a switch's Vgs), two tones
* 10 MHz apart on the gate at 30 mV each. The bias cell stays out because it
* costs five times the device's time at this tolerance.
VGATE bias 0 0.9
VTONE1 tone1 bias sin(0 30m 2.45e9)
VTONE2 gate tone1 sin(0 30m 2.46e9)
VDRAIN drain 0 {vdd-0.75}
XMRF drain gate source 0 sg13_lv_nmos w=20u l=0.13u ng=12
XLM source 0 coil l=1.5n

.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set wr_singlescale
set wr_vecnames
foreach level 0.700 0.750 0.800 0.850 0.875 0.900 0.925 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200 1.250 1.300
  alter vgate dc = $level
  tran 5p 111n 9n 5p
  let id = -i(vdrain)
  wrdata rfpair_{$level}.txt id
  destroy all
end
.endc
.end
