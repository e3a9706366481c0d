v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
T {@symname} -80 -106 0 0 0.3 0.3 {}
T {@name} -80 84 0 0 0.2 0.2 {}
L 7 0 -80 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
L 7 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_p dir=in sim_pinnumber=3}
T {in_p} -75 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_n dir=in sim_pinnumber=4}
T {in_n} -75 -26 0 0 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_p dir=out sim_pinnumber=5}
T {out_p} 75 -46 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out sim_pinnumber=6}
T {out_n} 75 -26 0 1 0.2 0.2 {}
L 7 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vb_sf dir=in sim_pinnumber=7}
T {vb_sf} -75 34 0 0 0.2 0.2 {}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vb_sink dir=in sim_pinnumber=8}
T {vb_sink} -75 54 0 0 0.2 0.2 {}
