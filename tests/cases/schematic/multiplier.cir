* multiplier: m other than 1 is refused
.subckt multiplier vdd vss in out
XMN1 out in vss vss sg13_lv_nmos w=1u l=0.13u m=2
.ends
