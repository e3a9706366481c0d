v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -120 140 -120 {}
L 4 140 -120 140 120 {}
L 4 140 120 -140 120 {}
L 4 -140 120 -140 -120 {}
T {@symname} -140 -150 0 0 0.3 0.3 {}
T {@name} 140 -145 0 1 0.2 0.2 {}
L 7 0 -120 0 -140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} 0 -114 0 0 0.2 0.2 {hcenter=true}
L 7 40 120 40 140 {}
B 5 37.5 137.5 42.5 142.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} 40 103 0 0 0.2 0.2 {hcenter=true}
L 7 -140 -90 -160 -90 {}
B 5 -162.5 -92.5 -157.5 -87.5 {name=in_p dir=in sim_pinnumber=3}
T {in_p} -135 -96 0 0 0.2 0.2 {}
L 7 -140 -70 -160 -70 {}
B 5 -162.5 -72.5 -157.5 -67.5 {name=in_n dir=in sim_pinnumber=4}
T {in_n} -135 -76 0 0 0.2 0.2 {}
L 7 -140 -30 -160 -30 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=lo_p dir=in sim_pinnumber=5}
T {lo_p} -135 -36 0 0 0.2 0.2 {}
L 7 -140 -10 -160 -10 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=lo_n dir=in sim_pinnumber=6}
T {lo_n} -135 -16 0 0 0.2 0.2 {}
L 7 140 -10 160 -10 {}
B 5 157.5 -12.5 162.5 -7.5 {name=out_p dir=out sim_pinnumber=7}
T {out_p} 135 -16 0 1 0.2 0.2 {}
L 7 140 10 160 10 {}
B 5 157.5 7.5 162.5 12.5 {name=out_n dir=out sim_pinnumber=8}
T {out_n} 135 4 0 1 0.2 0.2 {}
L 7 -60 120 -60 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=src_p dir=in sim_pinnumber=9}
T {src_p} -60 103 0 0 0.2 0.2 {hcenter=true}
L 7 -20 120 -20 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=src_n dir=in sim_pinnumber=10}
T {src_n} -20 103 0 0 0.2 0.2 {hcenter=true}
L 7 -140 50 -160 50 {}
B 5 -162.5 47.5 -157.5 52.5 {name=vb_rf dir=in sim_pinnumber=11}
T {vb_rf} -135 44 0 0 0.2 0.2 {}
L 7 -140 70 -160 70 {}
B 5 -162.5 67.5 -157.5 72.5 {name=vb_lo dir=in sim_pinnumber=12}
T {vb_lo} -135 64 0 0 0.2 0.2 {}
L 7 -140 90 -160 90 {}
B 5 -162.5 87.5 -157.5 92.5 {name=vb_bleed dir=in sim_pinnumber=13}
T {vb_bleed} -135 84 0 0 0.2 0.2 {}
