* model gain: the behavioural front end at -40 dBm and 2.46 GHz, read as the chain bench reads the transistors
.include parameters.spice
.include ports.spice

.param prf=-40
.param vrf={sqrt(8*100*1e-3*10**(prf/10))/2}
VRFP rf_src_p 0 dc 0 sin(0 {vrf} 2.46e9)
VRFN rf_src_n 0 dc 0 sin(0 {-vrf} 2.46e9)
RRFP rf_src_p rf_p 50
RRFN rf_src_n rf_n 50

NLNA rf_p rf_n lna_p lna_n lna_model rin={lna_rin} a1={lna_a1} a3={lna_a3} rout={lna_rout} fpole={lna_pole}
NMIX lna_p lna_n lo_p lo_n mix_p mix_n mixer_model gm1={mixer_gm1} gm3={mixer_gm3} isw={mixer_isw}
+ eta={mixer_eta} rload={mixer_rload} fpole={mixer_pole}
NBUF mix_p mix_n if_p if_n follower_model gain={follower_gain}
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

.option method=gear reltol=1e-8 vntol=1e-11 abstol=1e-15
.control
* wrdata prints 9 digits unless told, too few for the femtosecond steps of
* this deck tightened tenfold: a time value repeats
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 10p 250n 0 10p
wrdata model_gain.txt v(rf_p) v(rf_n) v(if_p) v(if_n)
.endc
.end
