* dropped_parameter: cap_cpara.sym writes C only, so w would be lost
.subckt dropped_parameter out vss
XCW1 out vss cparasitic c=20f w=1u
.ends
