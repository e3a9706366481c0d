* too_few_nodes: a transistor line without its bulk
.subckt too_few_nodes vdd vss in out
XMN1 out in vss sg13_lv_nmos w=1u l=0.13u
.ends
