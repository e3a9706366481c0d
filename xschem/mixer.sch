v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer: double-balanced active mixer, RF pair on its gm plateau} -900 -700 0 0 0.5 0.5 {}
T {loads} -580 -570 0 0 0.35 0.35 {}
T {770 ohm, about 0.3 V
at the switch current} -580 -530 0 0 0.25 0.25 {layer=8}
T {0.55 pF, pole near 370 MHz
for LO residue} -150 -430 0 0 0.25 0.25 {layer=8}
T {switching quad} -120 -370 0 0 0.35 0.35 {}
T {wide for a low Vgs, so the common node
stays above the RF Vdsat} -120 -340 0 0 0.25 0.25 {layer=8}
T {LO coupling} -720 -420 0 0 0.35 0.35 {}
T {1 pF against about
50 fF of gates} -680 -170 0 0 0.25 0.25 {layer=8}
T {10 kohm} -540 -170 0 0 0.25 0.25 {layer=8}
T {bleeders} -880 -60 0 0 0.35 0.35 {}
T {carry the RF current less
the switch current, wide for
a low Vov and a low gds at
the common node} -880 -25 0 0 0.25 0.25 {layer=8}
T {RF coupling and plateau bias} -620 60 0 0 0.35 0.35 {}
T {1.5 pF, loses 0.3 dB to the gate
against 0.8 dB at 0.5 pF} -620 95 0 0 0.25 0.25 {layer=8}
T {3 kohm, high-pass near 35 MHz
against the LNA ripple} -620 140 0 0 0.25 0.25 {layer=8}
T {RF pair} -200 110 0 0 0.35 0.35 {}
T {about 5 mA near the gm peak,
12 strips for the metal's current limit} -200 145 0 0 0.25 0.25 {layer=8}
N -840 -600 -760 -600 {}
N -760 -600 -360 -600 {}
N -360 -600 360 -600 {}
N 360 -600 760 -600 {}
N -360 -600 -360 -530 {}
N 360 -600 360 -530 {}
N -360 -470 -360 -410 {}
N -360 -410 -360 -260 {}
N -360 -260 -360 -210 {}
N 360 -470 360 -410 {}
N 360 -410 360 -300 {}
N 360 -300 360 -210 {}
N -360 -410 -240 -410 {}
N 360 -410 240 -410 {}
N -120 -210 -120 -300 {}
N -120 -300 360 -300 {}
N 120 -210 120 -260 {}
N 120 -260 -360 -260 {}
N -360 -180 -280 -180 {}
N 360 -180 280 -180 {}
N -120 -180 120 -180 {}
N -360 -150 -360 -90 {}
N -120 -150 -120 -90 {}
N 120 -150 120 -90 {}
N 360 -150 360 -90 {}
N -760 -90 -360 -90 {}
N -360 -90 -240 -90 {}
N -240 -90 -120 -90 {}
N 120 -90 240 -90 {}
N 240 -90 360 -90 {}
N 360 -90 760 -90 {}
N -240 -90 -240 0 {}
N 240 -90 240 0 {}
N -240 30 240 30 {}
N -240 60 -240 100 {}
N 240 60 240 100 {}
N -560 30 -420 30 {}
N -420 30 -280 30 {}
N 560 30 420 30 {}
N 420 30 280 30 {}
N -660 -180 -520 -180 {}
N -520 -180 -400 -180 {}
N -660 -300 -520 -300 {}
N -520 -300 -460 -300 {}
N -760 -600 -760 -150 {}
N 760 -600 760 -150 {}
N -760 -120 -680 -120 {}
N 760 -120 680 -120 {}
C {iopin.sym} -840 -600 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -840 -540 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {ipin.sym} -840 -480 0 0 {name=p5 lab=lo_p sim_pinnumber=5}
C {ipin.sym} -840 -450 0 0 {name=p6 lab=lo_n sim_pinnumber=6}
C {ipin.sym} -840 -400 0 0 {name=p3 lab=in_p sim_pinnumber=3}
C {ipin.sym} -840 -370 0 0 {name=p4 lab=in_n sim_pinnumber=4}
C {ipin.sym} -840 -320 0 0 {name=p9 lab=src_p sim_pinnumber=9}
C {ipin.sym} -840 -290 0 0 {name=p10 lab=src_n sim_pinnumber=10}
C {ipin.sym} -840 -240 0 0 {name=p11 lab=vb_rf sim_pinnumber=11}
C {ipin.sym} -840 -210 0 0 {name=p12 lab=vb_lo sim_pinnumber=12}
C {ipin.sym} -840 -180 0 0 {name=p13 lab=vb_bleed sim_pinnumber=13}
C {opin.sym} 820 -540 0 0 {name=p7 lab=out_p sim_pinnumber=7}
C {opin.sym} 820 -510 0 0 {name=p8 lab=out_n sim_pinnumber=8}
C {sg13g2_pr/rppd.sym} -360 -500 0 0 {name=RL1
model=rppd
w=4u
l=11.7u
m=1
b=0
body=vss
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 -500 0 1 {name=RL2
model=rppd
w=4u
l=11.7u
m=1
b=0
body=vss
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -240 -380 0 0 {name=CF1
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X}
C {lab_pin.sym} -240 -350 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 240 -380 0 1 {name=CF2
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -350 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} -200 -260 0 0 {name=l3 sig_type=std_logic lab=out_p}
C {lab_wire.sym} 300 -300 0 0 {name=l4 sig_type=std_logic lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -180 0 0 {name=MS1
model=sg13_lv_nmos
w=40u
l=0.13u
ng=8
m=1
spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -180 0 0 {name=MS2
model=sg13_lv_nmos
w=40u
l=0.13u
ng=8
m=1
spiceprefix=X}
C {lab_pin.sym} -160 -180 0 0 {name=l6 sig_type=std_logic lab=lg_n}
C {lab_wire.sym} 20 -180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -180 0 1 {name=MS4
model=sg13_lv_nmos
w=40u
l=0.13u
ng=8
m=1
spiceprefix=X}
C {lab_pin.sym} 160 -180 0 1 {name=l8 sig_type=std_logic lab=lg_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 1 {name=MS3
model=sg13_lv_nmos
w=40u
l=0.13u
ng=8
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -180 0 1 {name=l9 sig_type=std_logic lab=lg_p}
C {lab_pin.sym} 280 -180 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} -520 -90 0 0 {name=l11 sig_type=std_logic lab=cn_p}
C {lab_wire.sym} 620 -90 0 0 {name=l12 sig_type=std_logic lab=cn_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -120 0 0 {name=MBP
model=sg13_lv_pmos
w=192u
l=0.2u
ng=24
m=1
spiceprefix=X}
C {lab_pin.sym} -800 -120 0 0 {name=l13 sig_type=std_logic lab=vb_bleed}
C {lab_pin.sym} -680 -120 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -120 0 1 {name=MBN
model=sg13_lv_pmos
w=192u
l=0.2u
ng=24
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -120 0 1 {name=l15 sig_type=std_logic lab=vb_bleed}
C {lab_pin.sym} 680 -120 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 30 0 0 {name=MRP
model=sg13_lv_nmos
w=20u
l=0.13u
ng=12
m=1
spiceprefix=X}
C {lab_wire.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 100 0 0 {name=l18 sig_type=std_logic lab=src_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 30 0 1 {name=MRN
model=sg13_lv_nmos
w=20u
l=0.13u
ng=12
m=1
spiceprefix=X}
C {lab_pin.sym} 240 100 0 1 {name=l19 sig_type=std_logic lab=src_n}
C {sg13g2_pr/cap_cmim.sym} -560 0 0 0 {name=CC1
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} -560 -30 0 0 {name=l20 sig_type=std_logic lab=in_p}
C {sg13g2_pr/rppd.sym} -420 0 0 0 {name=RR1
model=rppd
w=0.5u
l=5.6u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} -420 -30 0 0 {name=l21 sig_type=std_logic lab=vb_rf}
C {lab_wire.sym} -290 30 0 0 {name=l22 sig_type=std_logic lab=g_p}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 1 {name=CC2
model=cap_cmim
w=32u
l=32u
m=1
spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l23 sig_type=std_logic lab=in_n}
C {sg13g2_pr/rppd.sym} 420 0 0 1 {name=RR2
model=rppd
w=0.5u
l=5.6u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l24 sig_type=std_logic lab=vb_rf}
C {lab_wire.sym} 340 30 0 0 {name=l25 sig_type=std_logic lab=g_n}
C {sg13g2_pr/cap_cmim.sym} -660 -210 0 0 {name=CL1
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} -660 -240 0 0 {name=l26 sig_type=std_logic lab=lo_p}
C {sg13g2_pr/rppd.sym} -520 -210 0 0 {name=RO1
model=rppd
w=0.5u
l=19u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} -520 -240 0 0 {name=l27 sig_type=std_logic lab=vb_lo}
C {lab_wire.sym} -410 -180 0 0 {name=l28 sig_type=std_logic lab=lg_p}
C {sg13g2_pr/cap_cmim.sym} -660 -330 0 0 {name=CL2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} -660 -360 0 0 {name=l29 sig_type=std_logic lab=lo_n}
C {sg13g2_pr/rppd.sym} -520 -330 0 0 {name=RO2
model=rppd
w=0.5u
l=19u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} -520 -360 0 0 {name=l30 sig_type=std_logic lab=vb_lo}
C {lab_pin.sym} -460 -300 0 1 {name=l31 sig_type=std_logic lab=lg_n}
