* unknown_model: a device whose model has no kit symbol
.subckt unknown_model vdd vss in out
XMN1 out in vss vss sg13_lv_nmos w=1u l=0.13u
XMK1 out in vss vss nokit w=1u l=0.13u ; no such model
.ends
