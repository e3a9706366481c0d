v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifbuf: AC-coupled source followers in isolated p-wells} -420 -240 0 0 0.5 0.5 {}
T {5 pF} -330 -45 0 0 0.25 0.25 {layer=8}
T {10 kohm, 50 ns with 5 pF} -125 -135 0 0 0.25 0.25 {layer=8}
T {gate route} -170 62 0 0 0.25 0.25 {layer=8}
T {wide for a low Vgs, so vb_sf
keeps 0.1 V under vdd} 130 -50 0 0 0.25 0.25 {layer=8}
T {isolated p-well
under the follower} 310 30 0 0 0.25 0.25 {layer=8}
T {0.6 mA, long and wide so it
stays saturated at 0.3 V} 140 250 0 0 0.25 0.25 {layer=8}
T {route to the pad} 320 222 0 0 0.25 0.25 {layer=8}
N -420 -60 -260 -60 {lab=in_p}
N -260 0 -190 0 {lab=g_p}
N -190 0 -140 0 {lab=g_p}
N -140 0 -20 0 {lab=g_p}
N -140 -30 -140 0 {lab=g_p}
N -140 -120 -140 -90 {lab=vb_sf}
N 20 -80 20 -30 {lab=vdd}
N 20 0 120 0 {lab=out_p}
N 120 0 240 0 {lab=out_p}
N 120 0 120 160 {lab=out_p}
N 20 30 20 160 {lab=out_p}
N 20 160 120 160 {lab=out_p}
N 120 160 300 160 {lab=out_p}
N 300 160 400 160 {lab=out_p}
N 20 160 20 230 {lab=out_p}
N 180 60 240 60 {lab=vdd}
N 180 120 240 120 {lab=vss}
N -80 260 -20 260 {lab=vb_sink}
N 20 260 120 260 {lab=vss}
N 120 260 120 320 {lab=vss}
N 20 320 120 320 {lab=vss}
N 20 290 20 320 {lab=vss}
N 20 320 20 350 {lab=vss}
N 1220 -60 1320 -60 {lab=in_n}
N 1150 0 1220 0 {lab=g_n}
N 1100 0 1150 0 {lab=g_n}
N 980 0 1100 0 {lab=g_n}
N 1100 -30 1100 0 {lab=g_n}
N 1100 -120 1100 -90 {lab=vb_sf}
N 940 -80 940 -30 {lab=vdd}
N 840 0 940 0 {lab=out_n}
N 720 0 840 0 {lab=out_n}
N 840 0 840 160 {lab=out_n}
N 940 30 940 160 {lab=out_n}
N 840 160 940 160 {lab=out_n}
N 660 160 840 160 {lab=out_n}
N 560 160 660 160 {lab=out_n}
N 940 160 940 230 {lab=out_n}
N 720 60 780 60 {lab=vdd}
N 720 120 780 120 {lab=vss}
N 980 260 1040 260 {lab=vb_sink}
N 840 260 940 260 {lab=vss}
N 840 260 840 320 {lab=vss}
N 840 320 940 320 {lab=vss}
N 940 290 940 320 {lab=vss}
N 940 320 940 350 {lab=vss}
C {iopin.sym} -420 -140 0 0 {name=port1
lab=vdd
sim_pinnumber=1}
C {iopin.sym} -420 -100 0 0 {name=port2
lab=vss
sim_pinnumber=2}
C {ipin.sym} -420 -60 0 0 {name=port3
lab=in_p
sim_pinnumber=3}
C {ipin.sym} -420 -20 0 0 {name=port4
lab=in_n
sim_pinnumber=4}
C {opin.sym} 1420 160 0 0 {name=port5
lab=out_p
sim_pinnumber=5}
C {opin.sym} 1420 200 0 0 {name=port6
lab=out_n
sim_pinnumber=6}
C {ipin.sym} -420 20 0 0 {name=port7
lab=vb_sf
sim_pinnumber=7}
C {ipin.sym} -420 60 0 0 {name=port8
lab=vb_sink
sim_pinnumber=8}
C {sg13g2_pr/cap_cmim.sym} -260 -30 0 0 {name=CC1
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -60 0 0 {name=RB1
model=rppd
w=0.5u
l=19u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} -140 -120 0 0 {name=p1 sig_type=std_logic lab=vb_sf}
C {sg13g2_pr/cap_cpara.sym} -190 30 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} -190 60 0 0 {name=p2 sig_type=std_logic lab=vss}
C {lab_wire.sym} -60 0 0 0 {name=p3 sig_type=std_logic lab=g_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MFP
model=sg13_lv_nmos
w=30u
l=0.13u
ng=6
m=1
spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=p4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/isolbox.sym} 240 60 0 0 {name=IWP
model=isolbox
l=12u
w=12u
spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 120 0 0 {name=p6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 190 0 0 {name=CW3
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 160 0 1 {name=p8 sig_type=std_logic lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MKP
model=sg13_lv_nmos
w=60u
l=0.5u
ng=12
m=1
spiceprefix=X}
C {lab_pin.sym} -80 260 0 0 {name=p9 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 20 350 0 1 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1220 -30 0 1 {name=CC2
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {lab_pin.sym} 1320 -60 0 1 {name=p11 sig_type=std_logic lab=in_n}
C {sg13g2_pr/rppd.sym} 1100 -60 0 1 {name=RB2
model=rppd
w=0.5u
l=19u
m=1
b=0
body=vss
spiceprefix=X}
C {lab_pin.sym} 1100 -120 0 1 {name=p12 sig_type=std_logic lab=vb_sf}
C {sg13g2_pr/cap_cpara.sym} 1150 30 0 1 {name=CW2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1150 60 0 1 {name=p13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1020 0 0 1 {name=p14 sig_type=std_logic lab=g_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 1 {name=MFN
model=sg13_lv_nmos
w=30u
l=0.13u
ng=6
m=1
spiceprefix=X}
C {lab_pin.sym} 940 -80 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/isolbox.sym} 720 60 0 1 {name=IWN
model=isolbox
l=12u
w=12u
spiceprefix=X}
C {lab_pin.sym} 780 60 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 120 0 1 {name=p17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 660 190 0 1 {name=CW4
model=cparasitic
C=30f
spiceprefix=X}
C {lab_pin.sym} 660 220 0 1 {name=p18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 160 0 0 {name=p19 sig_type=std_logic lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 1 {name=MKN
model=sg13_lv_nmos
w=60u
l=0.5u
ng=12
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 260 0 1 {name=p20 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 940 350 0 0 {name=p21 sig_type=std_logic lab=vss}
