v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
T {@symname} -80 -135 0 0 0.3 0.3 {}
T {@name} 85 -135 0 0 0.25 0.25 {}
L 7 0 -100 0 -120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
T {vdd} -9 -96 0 0 0.2 0.2 {}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
T {vss} -9 84 0 0 0.2 0.2 {}
L 7 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_p dir=in sim_pinnumber=3}
T {in_p} -75 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_n dir=in sim_pinnumber=4}
T {in_n} -75 -46 0 0 0.2 0.2 {}
L 7 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=src_p dir=in sim_pinnumber=5}
T {src_p} -75 -6 0 0 0.2 0.2 {}
L 7 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=src_n dir=in sim_pinnumber=6}
T {src_n} -75 14 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out_p dir=out sim_pinnumber=7}
T {out_p} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_n dir=out sim_pinnumber=8}
T {out_n} 75 -46 0 1 0.2 0.2 {}
L 7 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vb_lna dir=in sim_pinnumber=9}
T {vb_lna} -75 54 0 0 0.2 0.2 {}
L 7 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vb_cas dir=in sim_pinnumber=10}
T {vb_cas} -75 74 0 0 0.2 0.2 {}
