* ifbuf: AC-coupled source followers in isolated p-wells
.subckt ifbuf vdd vss in_p in_n out_p out_n vb_sf vb_sink

* coupling and gate bias
XCC1 in_p g_p cap_cmim w=58u l=58u ; 5 pF
XCC2 in_n g_n cap_cmim w=58u l=58u ; 5 pF
XRB1 vb_sf g_p vss rppd w=0.5u l=19u b=0 ; 10 kohm, 50 ns with 5 pF
XRB2 vb_sf g_n vss rppd w=0.5u l=19u b=0 ; 10 kohm, 50 ns with 5 pF

* followers, body tied to source
XMFP vdd g_p out_p out_p sg13_lv_nmos w=30u l=0.13u ng=6 ; wide for a low Vgs, so vb_sf keeps 0.1 V under vdd
XMFN vdd g_n out_n out_n sg13_lv_nmos w=30u l=0.13u ng=6 ; wide for a low Vgs, so vb_sf keeps 0.1 V under vdd
XIWP out_p vdd vss isolbox w=12u l=12u ; isolated p-well under the follower
XIWN out_n vdd vss isolbox w=12u l=12u ; isolated p-well under the follower

* sinks
XMKP out_p vb_sink vss vss sg13_lv_nmos w=60u l=0.5u ng=12 ; 0.6 mA, long and wide so it stays saturated at 0.3 V
XMKN out_n vb_sink vss vss sg13_lv_nmos w=60u l=0.5u ng=12 ; 0.6 mA, long and wide so it stays saturated at 0.3 V

* estimated wire loads
XCW1 g_p vss cparasitic c=10f ; gate route
XCW2 g_n vss cparasitic c=10f ; gate route
XCW3 out_p vss cparasitic c=30f ; route to the pad
XCW4 out_n vss cparasitic c=30f ; route to the pad
.ends
