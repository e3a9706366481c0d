* lna: inductively degenerated cascode LNA, two halves
.subckt lna vdd vss in_p in_n src_p src_n out_p out_n vb_lna vb_cas

* input DC block and gate bias
XCB1 in_p g_p cap_cmim w=52u l=52u ; 4 pF, 16 ohm at 2.45 GHz, taken into Lg
XCB2 in_n g_n cap_cmim w=52u l=52u ; 4 pF, 16 ohm at 2.45 GHz, taken into Lg
XRG1 vb_lna g_p vss rppd w=0.5u l=19u b=0 ; 10 kohm, far above the 50 ohm match
XRG2 vb_lna g_n vss rppd w=0.5u l=19u b=0 ; 10 kohm, far above the 50 ohm match

* input devices
XM1P d_p g_p src_p vss sg13_lv_nmos w=300u l=0.13u ng=30 ; about 470 fF input, fT near 11 GHz at 2 mA
XM1N d_n g_n src_n vss sg13_lv_nmos w=300u l=0.13u ng=30 ; about 470 fF input, fT near 11 GHz at 2 mA

* cascodes
XM2P out_p vb_cas d_p vss sg13_lv_nmos w=150u l=0.13u ng=15 ; half of M1, less drain load on the output
XM2N out_n vb_cas d_n vss sg13_lv_nmos w=150u l=0.13u ng=15 ; half of M1, less drain load on the output

* resistive loads
XRL1 vdd out_p vss rppd w=10u l=3.2u b=0 ; 90 ohm, flat gain and 0.18 V at 2 mA
XRL2 vdd out_n vss rppd w=10u l=3.2u b=0 ; 90 ohm, flat gain and 0.18 V at 2 mA
.ends
