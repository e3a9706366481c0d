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
L 7 0 -100 0 -120 {}
L 7 0 100 0 120 {}
L 7 80 -60 100 -60 {}
L 7 80 -40 100 -40 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 80 40 100 40 {}
L 7 80 60 100 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
B 5 97.5 -62.5 102.5 -57.5 {name=vb_lna dir=out sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=vb_cas dir=out sim_pinnumber=4}
B 5 97.5 -22.5 102.5 -17.5 {name=vb_rf dir=out sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=vb_lo dir=out sim_pinnumber=6}
B 5 97.5 17.5 102.5 22.5 {name=vb_bleed dir=out sim_pinnumber=7}
B 5 97.5 37.5 102.5 42.5 {name=vb_sf dir=out sim_pinnumber=8}
B 5 97.5 57.5 102.5 62.5 {name=vb_sink dir=out sim_pinnumber=9}
T {@symname} -80 -130 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.2 0.2 {}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 83 0 0 0.2 0.2 {hcenter=true}
T {vb_lna} 75 -66 0 1 0.2 0.2 {}
T {vb_cas} 75 -46 0 1 0.2 0.2 {}
T {vb_rf} 75 -26 0 1 0.2 0.2 {}
T {vb_lo} 75 -6 0 1 0.2 0.2 {}
T {vb_bleed} 75 14 0 1 0.2 0.2 {}
T {vb_sf} 75 34 0 1 0.2 0.2 {}
T {vb_sink} 75 54 0 1 0.2 0.2 {}
