v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna: inductively degenerated cascode LNA, two halves} 0 -440 0 0 0.5 0.5 {}
T {90 ohm, flat gain and 0.18 V at 2 mA} 580 -255 0 0 0.25 0.25 {layer=8}
T {half of M1, less drain load on the output} 580 -130 0 0 0.25 0.25 {layer=8}
T {about 470 fF input, fT near 11 GHz at 2 mA} 580 50 0 0 0.25 0.25 {layer=8}
T {4 pF, 16 ohm at 2.45 GHz, taken into Lg} 30 130 0 0 0.25 0.25 {layer=8}
T {10 kohm, far above the 50 ohm match} 40 -40 0 0 0.25 0.25 {layer=8}
N 0 -300 440 -300 {}
N 440 -300 1120 -300 {}
N 440 -300 440 -270 {}
N 1120 -300 1120 -270 {}
N 440 -210 440 -150 {}
N 1120 -210 1120 -150 {}
N 440 -180 480 -180 {}
N 1120 -180 1080 -180 {}
N 0 -120 400 -120 {}
N 1160 -120 1200 -120 {}
N 440 -120 510 -120 {}
N 1120 -120 1050 -120 {}
N 440 -90 440 30 {}
N 1120 -90 1120 30 {}
N 440 60 510 60 {}
N 1120 60 1050 60 {}
N 0 0 260 0 {}
N 1300 0 1340 0 {}
N 0 60 150 60 {}
N 210 60 260 60 {}
N 260 60 400 60 {}
N 1560 60 1410 60 {}
N 1350 60 1300 60 {}
N 1300 60 1160 60 {}
N 440 90 440 200 {}
N 440 200 0 200 {}
N 1120 90 1120 200 {}
N 1120 200 1560 200 {}
C {iopin.sym} 0 -300 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} 0 -260 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} 0 60 0 0 {name=p3 lab=in_p sim_pinnumber=3}
C {ipin.sym} 1560 60 0 1 {name=p4 lab=in_n sim_pinnumber=4}
C {ipin.sym} 0 200 0 0 {name=p5 lab=src_p sim_pinnumber=5}
C {ipin.sym} 1560 200 0 1 {name=p6 lab=src_n sim_pinnumber=6}
C {opin.sym} 1560 -220 0 0 {name=p7 lab=out_p sim_pinnumber=7}
C {opin.sym} 1560 -180 0 0 {name=p8 lab=out_n sim_pinnumber=8}
C {ipin.sym} 0 0 0 0 {name=p9 lab=vb_lna sim_pinnumber=9}
C {ipin.sym} 0 -120 0 0 {name=p10 lab=vb_cas sim_pinnumber=10}
C {sg13g2_pr/rppd.sym} 440 -240 0 0 {name=RL1
model=rppd
w=10u
l=3.2u
m=1
b=0
body=vss
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1120 -240 0 1 {name=RL2
model=rppd
w=10u
l=3.2u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 480 -180 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} 1080 -180 0 0 {name=l2 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=M2P
model=sg13_lv_nmos
w=150u
l=0.13u
ng=15
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -120 0 1 {name=M2N
model=sg13_lv_nmos
w=150u
l=0.13u
ng=15
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -120 0 1 {name=l3 lab=vb_cas}
C {lab_pin.sym} 510 -120 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1050 -120 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 440 -30 0 0 {name=l6 lab=d_p}
C {lab_wire.sym} 1120 -30 0 1 {name=l7 lab=d_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=M1P
model=sg13_lv_nmos
w=300u
l=0.13u
ng=30
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 60 0 1 {name=M1N
model=sg13_lv_nmos
w=300u
l=0.13u
ng=30
m=1
spiceprefix=X}
C {lab_pin.sym} 510 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1050 60 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 60 3 0 {name=CB1
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1380 60 1 0 {name=CB2
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {lab_wire.sym} 360 60 0 1 {name=l10 lab=g_p}
C {lab_wire.sym} 1200 60 0 0 {name=l11 lab=g_n}
C {sg13g2_pr/rppd.sym} 260 30 0 0 {name=RG1
model=rppd
w=0.5u
l=19u
m=1
b=0
body=vss
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 30 0 1 {name=RG2
model=rppd
w=0.5u
l=19u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 1340 0 0 1 {name=l12 lab=vb_lna}
