v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up, a resistor-ratio reference for vb_rf, and the replicas} -330 -700 0 0 0.5 0.5 {}
T {beta multiplier, weak inversion:
I = n*Vt*ln(8)/R1, about 25 uA,
gm of a unit constant} -200 -610 0 0 0.3 0.3 {}
T {long mirror,
vdd referenced} 80 -230 0 1 0.25 0.25 {layer=8}
T {long mirror diode} 470 -225 0 0 0.25 0.25 {layer=8}
T {unit, weak inversion
at 25 uA} 80 40 0 1 0.25 0.25 {layer=8}
T {8 units, ln(8) of Vt
across R1} 520 15 0 0 0.25 0.25 {layer=8}
T {3.7 kohm, sets the
unit current} 505 150 0 0 0.25 0.25 {layer=8}
T {4 pF, holds the PMOS gate
line to vdd against
ripple and ramps} 560 -430 0 0 0.25 0.25 {layer=8}
T {2 pF, holds the NMOS
gate line to vss} 560 430 0 0 0.25 0.25 {layer=8}
T {start-up: injects into the mirror
while nb is low, off once the
loop runs} 700 -610 0 0 0.3 0.3 {}
T {weak pull-up,
well under 1 uA} 1035 -365 0 0 0.25 0.25 {layer=8}
T {copy of the unit, pulls
su low when the loop runs} 1035 275 0 0 0.25 0.25 {layer=8}
T {start-up injector} 760 -65 0 1 0.25 0.25 {layer=8}
T {vb_rf: I*R2 + (1 + RA/RB)*Vgs, resistor
ratios only, on the plateau at every corner} 1120 -610 0 0 0.3 0.3 {}
T {two units, weak inversion
so that 0.1 V feeds it} 1315 -365 0 0 0.25 0.25 {layer=8}
T {2 pF decoupling} 1410 -255 0 0 0.25 0.25 {layer=8}
T {with RB, scales Vgs for a
small negative tempco} 1455 -150 0 0 0.25 0.25 {layer=8}
T {44 kohm, takes under
a fifth of the feed} 1455 -60 0 0 0.25 0.25 {layer=8}
T {RF-type device, 1.67 um
fingers as in the mixer} 1220 -25 0 1 0.25 0.25 {layer=8}
T {PTAT part, puts vb_rf about
0.07 V under the gm peak at tt} 1365 45 0 0 0.25 0.25 {layer=8}
T {vb_lna: replica of one
M1 finger} 1700 -610 0 0 0.3 0.3 {}
T {2.75 units, about 70 uA} 1835 -365 0 0 0.25 0.25 {layer=8}
T {2 pF decoupling} 1930 -255 0 0 0.25 0.25 {layer=8}
T {one of the 30 fingers
of M1, 2 mA there} 1835 -145 0 0 0.25 0.25 {layer=8}
T {vb_cas: rppd drop from vdd} 2080 -610 0 0 0.3 0.3 {}
T {4.2 kohm, 0.15 V at the
unit copy's 36 uA} 2265 -365 0 0 0.25 0.25 {layer=8}
T {2 pF to vdd, the
line follows vdd} 2310 -255 0 0 0.25 0.25 {layer=8}
T {one unit, about 1.4 times
the core current at this Vds} 2215 275 0 0 0.25 0.25 {layer=8}
T {vb_lo: rppd drop from vdd, just under
vdd so that the common node has room} 2480 -610 0 0 0.3 0.3 {}
T {2.6 kohm, about 95 mV at
the unit copy's 36 uA} 2665 -365 0 0 0.25 0.25 {layer=8}
T {2 pF to vdd} 2710 -255 0 0 0.25 0.25 {layer=8}
T {one unit, about 1.4 times
the core current at this Vds} 2615 275 0 0 0.25 0.25 {layer=8}
T {vb_bleed: a bleeder replica and an RF copy
on one drain node, bd, held near the
common node's level} 2930 -610 0 0 0.3 0.3 {}
T {bleeder replica, 1/3.62 of a
bleeder, because the bleeders
take 90.6% of the RF current
and the switches the rest} 3045 -275 0 0 0.25 0.25 {layer=8}
T {6.3 kohm, its drop puts bd
about where the common
node sits} 3045 50 0 0 0.25 0.25 {layer=8}
T {2 pF to vdd} 3200 145 0 0 0.25 0.25 {layer=8}
T {one unit, the
level-shift current} 3105 275 0 0 0.25 0.25 {layer=8}
T {one unit, returns the
level-shift current to bd} 3385 -365 0 0 0.25 0.25 {layer=8}
T {RF copy, 1/4 of the RF
device, same finger width} 3385 5 0 0 0.25 0.25 {layer=8}
T {vb_sink: diode at the
sink's density} 3630 -610 0 0 0.3 0.3 {}
T {three units, 75 uA} 3765 -365 0 0 0.25 0.25 {layer=8}
T {1 pF decoupling} 3860 -255 0 0 0.25 0.25 {layer=8}
T {1/8 of a sink} 3765 -145 0 0 0.25 0.25 {layer=8}
T {vb_sf: follower replica over rhigh,
so the IF outputs rest near 0.37 V} 4020 -610 0 0 0.3 0.3 {}
T {two units, 50 uA} 4155 -365 0 0 0.25 0.25 {layer=8}
T {1 pF decoupling} 4250 -255 0 0 0.25 0.25 {layer=8}
T {1/12 of a follower,
body tied to source} 4155 -145 0 0 0.25 0.25 {layer=8}
T {isolated p-well
under the replica} 4310 -45 0 0 0.25 0.25 {layer=8}
T {7.7 kohm, its negative tempco
flattens the PTAT unit current} 4095 110 0 0 0.25 0.25 {layer=8}
T {estimated wire loads} 3620 210 0 0 0.3 0.3 {}
T {lines to the mixer} 3680 385 0 0 0.25 0.25 {layer=8}
T {lines to the LNA} 4000 385 0 0 0.25 0.25 {layer=8}
T {lines to the buffer} 4220 385 0 0 0.25 0.25 {layer=8}
T {mirror gate lines} 4440 385 0 0 0.25 0.25 {layer=8}
L 4 3600 200 4640 200 {dash=5}
L 4 4640 200 4640 420 {dash=5}
L 4 4640 420 3600 420 {dash=5}
L 4 3600 420 3600 200 {dash=5}
N 280 -460 4020 -460 {lab=pb}
N 280 420 2970 420 {lab=nb}
N 180 -200 180 -230 {lab=vdd}
N 180 -230 180 -260 {lab=vdd}
N 380 -200 380 -230 {lab=vdd}
N 380 -230 380 -260 {lab=vdd}
N 220 -200 340 -200 {lab=pb}
N 280 -460 280 -200 {lab=pb}
N 320 -200 320 -140 {lab=pb}
N 320 -140 380 -140 {lab=pb}
N 380 -170 380 30 {lab=pb}
N 180 -170 180 30 {lab=nb}
N 180 60 180 90 {lab=vss}
N 180 90 180 130 {lab=vss}
N 380 60 470 60 {lab=vss}
N 220 60 340 60 {lab=nb}
N 280 60 280 420 {lab=nb}
N 240 60 240 0 {lab=nb}
N 240 0 180 0 {lab=nb}
N 380 90 380 140 {lab=nr}
N 380 200 380 230 {lab=vss}
N 470 -460 470 -430 {lab=pb}
N 470 -370 470 -350 {lab=vdd}
N 470 480 470 500 {lab=vss}
N 960 -340 960 -370 {lab=vdd}
N 960 -370 960 -400 {lab=vdd}
N 920 -340 890 -340 {lab=vss}
N 960 -310 960 270 {lab=su}
N 960 300 960 330 {lab=vss}
N 960 330 960 360 {lab=vss}
N 920 300 900 300 {lab=nb}
N 900 300 900 420 {lab=nb}
N 820 -70 820 -460 {lab=pb}
N 820 -40 820 -10 {lab=vss}
N 820 -10 820 20 {lab=vss}
N 860 -40 960 -40 {lab=su}
N 1240 -340 1240 -370 {lab=vdd}
N 1240 -370 1240 -400 {lab=vdd}
N 1200 -340 1180 -340 {lab=pb}
N 1180 -340 1180 -460 {lab=pb}
N 1240 -310 1240 -110 {lab=vb_rf}
N 1240 -270 1320 -270 {lab=vb_rf}
N 1320 -210 1320 -190 {lab=vss}
N 1240 -160 1320 -160 {lab=vb_rf}
N 1320 -100 1320 -70 {lab=rg}
N 1280 -80 1320 -80 {lab=rg}
N 1240 -80 1160 -80 {lab=vss}
N 1240 -50 1240 30 {lab=rs}
N 1320 -10 1320 0 {lab=rs}
N 1240 0 1320 0 {lab=rs}
N 1240 90 1240 110 {lab=vss}
N 1760 -340 1760 -370 {lab=vdd}
N 1760 -370 1760 -400 {lab=vdd}
N 1720 -340 1700 -340 {lab=pb}
N 1700 -340 1700 -460 {lab=pb}
N 1760 -310 1760 -150 {lab=vb_lna}
N 1760 -270 1840 -270 {lab=vb_lna}
N 1840 -210 1840 -190 {lab=vss}
N 1760 -120 1760 -90 {lab=vss}
N 1760 -90 1760 -60 {lab=vss}
N 1720 -120 1700 -120 {lab=vb_lna}
N 1700 -120 1700 -180 {lab=vb_lna}
N 1700 -180 1760 -180 {lab=vb_lna}
N 2140 -370 2140 -400 {lab=vdd}
N 2140 -310 2140 270 {lab=vb_cas}
N 2140 -270 2220 -270 {lab=vb_cas}
N 2220 -210 2220 -190 {lab=vdd}
N 2140 300 2140 330 {lab=vss}
N 2140 330 2140 360 {lab=vss}
N 2100 300 2080 300 {lab=nb}
N 2080 300 2080 420 {lab=nb}
N 2540 -370 2540 -400 {lab=vdd}
N 2540 -310 2540 270 {lab=vb_lo}
N 2540 -270 2620 -270 {lab=vb_lo}
N 2620 -210 2620 -190 {lab=vdd}
N 2540 300 2540 330 {lab=vss}
N 2540 330 2540 360 {lab=vss}
N 2500 300 2480 300 {lab=nb}
N 2480 300 2480 420 {lab=nb}
N 3030 -340 3030 -370 {lab=vdd}
N 3030 -370 3030 -400 {lab=vdd}
N 2990 -340 2970 -340 {lab=vb_bleed}
N 3030 -310 3030 -30 {lab=bd}
N 3030 -60 3310 -60 {lab=bd}
N 3030 30 3030 270 {lab=vb_bleed}
N 3030 130 3110 130 {lab=vb_bleed}
N 3110 190 3110 210 {lab=vdd}
N 3030 300 3030 330 {lab=vss}
N 3030 330 3030 360 {lab=vss}
N 2990 300 2970 300 {lab=nb}
N 2970 300 2970 420 {lab=nb}
N 3310 -340 3310 -370 {lab=vdd}
N 3310 -370 3310 -400 {lab=vdd}
N 3270 -340 3250 -340 {lab=pb}
N 3250 -340 3250 -460 {lab=pb}
N 3310 -310 3310 0 {lab=bd}
N 3310 30 3310 60 {lab=vss}
N 3310 60 3310 90 {lab=vss}
N 3270 30 3250 30 {lab=vb_rf}
N 3690 -340 3690 -370 {lab=vdd}
N 3690 -370 3690 -400 {lab=vdd}
N 3650 -340 3630 -340 {lab=pb}
N 3630 -340 3630 -460 {lab=pb}
N 3690 -310 3690 -150 {lab=vb_sink}
N 3690 -270 3770 -270 {lab=vb_sink}
N 3770 -210 3770 -190 {lab=vss}
N 3690 -120 3690 -90 {lab=vss}
N 3690 -90 3690 -60 {lab=vss}
N 3650 -120 3630 -120 {lab=vb_sink}
N 3630 -120 3630 -180 {lab=vb_sink}
N 3630 -180 3690 -180 {lab=vb_sink}
N 4080 -340 4080 -370 {lab=vdd}
N 4080 -370 4080 -400 {lab=vdd}
N 4040 -340 4020 -340 {lab=pb}
N 4020 -340 4020 -460 {lab=pb}
N 4080 -310 4080 -150 {lab=vb_sf}
N 4080 -270 4160 -270 {lab=vb_sf}
N 4160 -210 4160 -190 {lab=vss}
N 4080 -120 4080 -90 {lab=sfs}
N 4040 -120 4020 -120 {lab=vb_sf}
N 4020 -120 4020 -180 {lab=vb_sf}
N 4020 -180 4080 -180 {lab=vb_sf}
N 4080 -90 4080 10 {lab=sfs}
N 4080 70 4080 90 {lab=vss}
N 4080 -50 4260 -50 {lab=sfs}
N 4260 10 4340 10 {lab=vdd}
N 4260 70 4260 90 {lab=vss}
N 3680 290 3680 270 {lab=vb_rf}
N 3780 290 3780 270 {lab=vb_lo}
N 3880 290 3880 270 {lab=vb_bleed}
N 4000 290 4000 270 {lab=vb_lna}
N 4100 290 4100 270 {lab=vb_cas}
N 4220 290 4220 270 {lab=vb_sf}
N 4320 290 4320 270 {lab=vb_sink}
N 4440 290 4440 270 {lab=pb}
N 4540 290 4540 270 {lab=nb}
N 3680 350 3680 370 {lab=vss}
N 3780 350 3780 370 {lab=vss}
N 3880 350 3880 370 {lab=vss}
N 4000 350 4000 370 {lab=vss}
N 4100 350 4100 370 {lab=vss}
N 4220 350 4220 370 {lab=vss}
N 4320 350 4320 370 {lab=vss}
N 4440 350 4440 370 {lab=vss}
N 4540 350 4540 370 {lab=vss}
N 3660 370 4540 370 {lab=vss}
C {iopin.sym} -330 -340 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -330 -300 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {opin.sym} 4580 -340 0 0 {name=p3 lab=vb_lna sim_pinnumber=3}
C {opin.sym} 4580 -300 0 0 {name=p4 lab=vb_cas sim_pinnumber=4}
C {opin.sym} 4580 -260 0 0 {name=p5 lab=vb_rf sim_pinnumber=5}
C {opin.sym} 4580 -220 0 0 {name=p6 lab=vb_lo sim_pinnumber=6}
C {opin.sym} 4580 -180 0 0 {name=p7 lab=vb_bleed sim_pinnumber=7}
C {opin.sym} 4580 -140 0 0 {name=p8 lab=vb_sf sim_pinnumber=8}
C {opin.sym} 4580 -100 0 0 {name=p9 lab=vb_sink sim_pinnumber=9}
C {lab_wire.sym} 660 -460 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2360 -460 0 0 {name=l2 sig_type=std_logic lab=pb}
C {lab_wire.sym} 660 420 0 0 {name=l3 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2360 420 0 0 {name=l4 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 1 {name=MP1
model=sg13_lv_pmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 180 -260 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 0 {name=MP2
model=sg13_lv_pmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 380 -260 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 -60 0 1 {name=l8 sig_type=std_logic lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 1 {name=MN1
model=sg13_lv_nmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 180 130 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=MN2
model=sg13_lv_nmos
w=160u
l=1u
ng=32
m=1
spiceprefix=X}
C {lab_pin.sym} 470 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 115 0 0 {name=l11 sig_type=std_logic lab=nr}
C {sg13g2_pr/rppd.sym} 380 170 0 0 {name=R1
model=rppd
w=1u
l=14u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 470 -400 0 0 {name=CPB
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {lab_pin.sym} 470 -350 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 470 450 0 0 {name=CNB
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 470 500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -340 0 0 {name=MSP
model=sg13_lv_pmos
w=0.5u
l=10u
ng=1
m=1
spiceprefix=X}
C {lab_pin.sym} 960 -400 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 890 -340 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -150 0 1 {name=l17 sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=MSD
model=sg13_lv_nmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 960 360 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -40 0 1 {name=MSU
model=sg13_lv_nmos
w=1u
l=1u
ng=1
m=1
spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -340 0 0 {name=MPR
model=sg13_lv_pmos
w=40u
l=1u
ng=8
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -200 0 0 {name=l21 sig_type=std_logic lab=vb_rf}
C {sg13g2_pr/cap_cmim.sym} 1320 -240 0 0 {name=CRF
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 1320 -190 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1320 -130 0 0 {name=RA
model=rppd
w=0.5u
l=75u
m=1
b=0
body=vss
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 -40 0 0 {name=RB
model=rppd
w=0.5u
l=85u
m=1
b=0
body=vss
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -80 0 1 {name=MRD
model=sg13_lv_nmos
w=40u
l=0.13u
ng=24
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 -80 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1310 -80 0 0 {name=l24 sig_type=std_logic lab=rg}
C {lab_wire.sym} 1310 0 0 0 {name=l25 sig_type=std_logic lab=rs}
C {sg13g2_pr/rppd.sym} 1240 60 0 0 {name=R2
model=rppd
w=1u
l=23u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 1240 110 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -340 0 0 {name=MPL
model=sg13_lv_pmos
w=55u
l=1u
ng=11
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -400 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -230 0 0 {name=l28 sig_type=std_logic lab=vb_lna}
C {sg13g2_pr/cap_cmim.sym} 1840 -240 0 0 {name=CLN
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 1840 -190 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -120 0 0 {name=MRL
model=sg13_lv_nmos
w=10u
l=0.13u
ng=1
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2140 -340 0 0 {name=RCS
model=rppd
w=1u
l=16u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 2140 -400 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -100 0 1 {name=l32 sig_type=std_logic lab=vb_cas}
C {sg13g2_pr/cap_cmim.sym} 2220 -240 0 0 {name=CCS
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 300 0 0 {name=MNC
model=sg13_lv_nmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 2140 360 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2540 -340 0 0 {name=RLO
model=rppd
w=1u
l=9.5u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 2540 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -100 0 1 {name=l36 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/cap_cmim.sym} 2620 -240 0 0 {name=CLO
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 2620 -190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 300 0 0 {name=MNL
model=sg13_lv_nmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 2540 360 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 -340 0 0 {name=MBD
model=sg13_lv_pmos
w=53u
l=0.2u
ng=6
m=1
spiceprefix=X}
C {lab_pin.sym} 3030 -400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 -340 0 0 {name=l40 sig_type=std_logic lab=vb_bleed}
C {lab_wire.sym} 3200 -60 0 0 {name=l41 sig_type=std_logic lab=bd}
C {sg13g2_pr/rppd.sym} 3030 0 0 0 {name=RLS
model=rppd
w=1u
l=24u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 3030 80 0 0 {name=l42 sig_type=std_logic lab=vb_bleed}
C {sg13g2_pr/cap_cmim.sym} 3110 160 0 0 {name=CBL
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {lab_pin.sym} 3110 210 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3010 300 0 0 {name=MLS
model=sg13_lv_nmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 3030 360 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3290 -340 0 0 {name=MPS
model=sg13_lv_pmos
w=20u
l=1u
ng=4
m=1
spiceprefix=X}
C {lab_pin.sym} 3310 -400 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3290 30 0 0 {name=MRC
model=sg13_lv_nmos
w=5u
l=0.13u
ng=3
m=1
spiceprefix=X}
C {lab_pin.sym} 3250 30 0 0 {name=l46 sig_type=std_logic lab=vb_rf}
C {lab_pin.sym} 3310 90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3670 -340 0 0 {name=MPK
model=sg13_lv_pmos
w=60u
l=1u
ng=12
m=1
spiceprefix=X}
C {lab_pin.sym} 3690 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3690 -230 0 0 {name=l49 sig_type=std_logic lab=vb_sink}
C {sg13g2_pr/cap_cmim.sym} 3770 -240 0 0 {name=CSK
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 3770 -190 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3670 -120 0 0 {name=MKD
model=sg13_lv_nmos
w=7.5u
l=0.5u
ng=1
m=1
spiceprefix=X}
C {lab_pin.sym} 3690 -60 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -340 0 0 {name=MPF
model=sg13_lv_pmos
w=40u
l=1u
ng=8
m=1
spiceprefix=X}
C {lab_pin.sym} 4080 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 -230 0 0 {name=l53 sig_type=std_logic lab=vb_sf}
C {sg13g2_pr/cap_cmim.sym} 4160 -240 0 0 {name=CSF
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 4160 -190 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 -120 0 0 {name=MFR
model=sg13_lv_nmos
w=2.5u
l=0.13u
ng=1
m=1
spiceprefix=X}
C {lab_pin.sym} 4080 -20 0 0 {name=l55 sig_type=std_logic lab=sfs}
C {sg13g2_pr/isolbox.sym} 4260 10 0 0 {name=IWR
model=isolbox
l=6u
w=6u
spiceprefix=X}
C {lab_pin.sym} 4340 10 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4260 90 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 4080 40 0 0 {name=RSF
model=rhigh
w=0.5u
l=2.5u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 4080 90 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3680 320 0 0 {name=CW1
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 3680 270 0 1 {name=l59 sig_type=std_logic lab=vb_rf}
C {sg13g2_pr/cap_cpara.sym} 3780 320 0 0 {name=CW3
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 3780 270 0 1 {name=l60 sig_type=std_logic lab=vb_lo}
C {sg13g2_pr/cap_cpara.sym} 3880 320 0 0 {name=CW4
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 3880 270 0 1 {name=l61 sig_type=std_logic lab=vb_bleed}
C {sg13g2_pr/cap_cpara.sym} 4000 320 0 0 {name=CW2
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 4000 270 0 1 {name=l62 sig_type=std_logic lab=vb_lna}
C {sg13g2_pr/cap_cpara.sym} 4100 320 0 0 {name=CW7
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 4100 270 0 1 {name=l63 sig_type=std_logic lab=vb_cas}
C {sg13g2_pr/cap_cpara.sym} 4220 320 0 0 {name=CW5
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 4220 270 0 1 {name=l64 sig_type=std_logic lab=vb_sf}
C {sg13g2_pr/cap_cpara.sym} 4320 320 0 0 {name=CW6
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 4320 270 0 1 {name=l65 sig_type=std_logic lab=vb_sink}
C {sg13g2_pr/cap_cpara.sym} 4440 320 0 0 {name=CW8
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 4440 270 0 1 {name=l66 sig_type=std_logic lab=pb}
C {sg13g2_pr/cap_cpara.sym} 4540 320 0 0 {name=CW9
model=cparasitic
C=20f
spiceprefix=X}
C {lab_pin.sym} 4540 270 0 1 {name=l67 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3660 370 0 0 {name=l68 sig_type=std_logic lab=vss}
