* transistor chain gain for the model's comparison: -40 dBm at 2.46 GHz, LO running, as the chain bench
.include header.spice
.include cells.spice
.include coil.spice
.include frontend.spice
.include ports.spice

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

.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 10p 250n 0 10p
wrdata chain_gain.txt v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
