* mixer: double-balanced active mixer, RF pair on its gm plateau
.subckt mixer vdd vss in_p in_n lo_p lo_n out_p out_n src_p src_n vb_rf vb_lo vb_bleed

* RF coupling and plateau bias
XCC1 in_p g_p cap_cmim w=32u l=32u ; 1.5 pF, loses 0.3 dB to the gate against 0.8 dB at 0.5 pF
XCC2 in_n g_n cap_cmim w=32u l=32u ; 1.5 pF, loses 0.3 dB to the gate against 0.8 dB at 0.5 pF
XRR1 vb_rf g_p vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, high-pass near 35 MHz against the LNA ripple
XRR2 vb_rf g_n vss rppd w=0.5u l=5.6u b=0 ; 3 kohm, high-pass near 35 MHz against the LNA ripple

* RF pair
XMRP cn_p g_p src_p vss sg13_lv_nmos w=20u l=0.13u ng=12 ; about 5 mA near the gm peak, 12 strips for the metal's current limit
XMRN cn_n g_n src_n vss sg13_lv_nmos w=20u l=0.13u ng=12 ; about 5 mA near the gm peak, 12 strips for the metal's current limit

* bleeders
XMBP cn_p vb_bleed vdd vdd sg13_lv_pmos w=192u l=0.2u ng=24 ; RF current less the switch current, wide for a low Vov and a low gds at the common node
XMBN cn_n vb_bleed vdd vdd sg13_lv_pmos w=192u l=0.2u ng=24 ; RF current less the switch current, wide for a low Vov and a low gds at the common node

* switching quad
XMS1 out_p lg_p cn_p vss sg13_lv_nmos w=40u l=0.13u ng=8 ; wide for a low Vgs, so the common node stays above the RF Vdsat
XMS2 out_n lg_n cn_p vss sg13_lv_nmos w=40u l=0.13u ng=8 ; wide for a low Vgs, so the common node stays above the RF Vdsat
XMS3 out_n lg_p cn_n vss sg13_lv_nmos w=40u l=0.13u ng=8 ; wide for a low Vgs, so the common node stays above the RF Vdsat
XMS4 out_p lg_n cn_n vss sg13_lv_nmos w=40u l=0.13u ng=8 ; wide for a low Vgs, so the common node stays above the RF Vdsat

* LO coupling
XCL1 lo_p lg_p cap_cmim w=26u l=26u ; 1 pF against about 50 fF of gates
XCL2 lo_n lg_n cap_cmim w=26u l=26u ; 1 pF against about 50 fF of gates
XRO1 vb_lo lg_p vss rppd w=0.5u l=19u b=0 ; 10 kohm
XRO2 vb_lo lg_n vss rppd w=0.5u l=19u b=0 ; 10 kohm

* loads
XRL1 vdd out_p vss rppd w=4u l=11.7u b=0 ; 770 ohm, about 0.3 V at the switch current
XRL2 vdd out_n vss rppd w=4u l=11.7u b=0 ; 770 ohm, about 0.3 V at the switch current
XCF1 out_p vss cap_cmim w=19u l=19u ; 0.55 pF, pole near 370 MHz for LO residue
XCF2 out_n vss cap_cmim w=19u l=19u ; 0.55 pF, pole near 370 MHz for LO residue
.ends
