* roundtrip: one of each model the schematic writer supports
.subckt roundtrip vdd vss in_p in_n vb out_p out_n

* input pair, one device on continuation lines
XMN1 out_n g_p tail vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ; plateau current density
XMN2 out_p in_n tail vss sg13_lv_nmos
+ w=5u l=0.25u ; continued line
+ ; reason on the continuation
XMP1 tail vb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=4

XRL1 vdd out_p vss rppd w=2u l=4u b=0 ; 270 ohm load
XRL2 vdd out_n vsub rppd w=1u l=2u
XRH1 tail vss vss rhigh w=0.5u l=2.5u b=0 ; high-ohmic poly
XCC1 in_p g_p cap_cmim w=18u l=18u ; 0.5 pF coupling
XCW1 out_p vss cparasitic c=20f ; estimated wire load
XCW2 out_n vss cparasitic
XDI1 tail vdd vss isolbox l=5u w=5u ; isolated p-well
XTP1 vsub vss ptap1 w=1u l=1u
XTN1 vdd vss ntap1
.ends roundtrip
