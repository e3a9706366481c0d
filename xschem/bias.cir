* bias: beta multiplier with start-up, a resistor-ratio reference for vb_rf, and the replicas
.subckt bias vdd vss vb_lna vb_cas vb_rf vb_lo vb_bleed vb_sf vb_sink

* beta multiplier, weak inversion: I = n*Vt*ln(8)/R1, about 25 uA, gm of a unit constant
XMN1 nb nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; unit, weak inversion at 25 uA
XMN2 pb nb nr vss sg13_lv_nmos w=160u l=1u ng=32 ; 8 units, ln(8) of Vt across R1
XR1 nr vss vss rppd w=1u l=14u b=0 ; 3.7 kohm, sets the unit current
XMP1 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; long mirror, vdd referenced
XMP2 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; long mirror diode
XCPB pb vdd cap_cmim w=52u l=52u ; 4 pF, holds the PMOS gate line to vdd against ripple and ramps
XCNB nb vss cap_cmim w=36u l=36u ; 2 pF, holds the NMOS gate line to vss

* start-up: injects into the mirror while nb is low, off once the loop runs
XMSP su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ; weak pull-up, well under 1 uA
XMSD su nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; copy of the unit, pulls su low when the loop runs
XMSU pb su vss vss sg13_lv_nmos w=1u l=1u ; start-up injector

* vb_rf: I*R2 + (1 + RA/RB)*Vgs, resistor ratios only, on the plateau at every corner
XMPR vb_rf pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; two units, weak inversion so that 0.1 V feeds it
XRA vb_rf rg vss rppd w=0.5u l=75u b=0 ; with RB scales the Vgs for a small negative tempco
XRB rg rs vss rppd w=0.5u l=85u b=0 ; 44 kohm, takes under a fifth of the feed
XMRD vb_rf rg rs vss sg13_lv_nmos w=40u l=0.13u ng=24 ; RF-type device, 1.67 um fingers as in the mixer
XR2 rs vss vss rppd w=1u l=23u b=0 ; PTAT part, puts vb_rf about 0.07 V under the gm peak at tt
XCRF vb_rf vss cap_cmim w=36u l=36u ; 2 pF decoupling

* vb_lna: replica of one M1 finger
XMPL vb_lna pb vdd vdd sg13_lv_pmos w=55u l=1u ng=11 ; 2.75 units, about 70 uA
XMRL vb_lna vb_lna vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; one of the 30 fingers of M1, 2 mA there
XCLN vb_lna vss cap_cmim w=36u l=36u ; 2 pF decoupling

* vb_cas: rppd drop from vdd
XRCS vdd vb_cas vss rppd w=1u l=16u b=0 ; 4.2 kohm, 0.15 V at the unit copy's 36 uA
XMNC vb_cas nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; one unit, about 1.4 times the core current at this Vds
XCCS vb_cas vdd cap_cmim w=36u l=36u ; 2 pF to vdd, the line follows vdd

* vb_lo: rppd drop from vdd, just under vdd so the common node has room
XRLO vdd vb_lo vss rppd w=1u l=9.5u b=0 ; 2.6 kohm, about 95 mV at the unit copy's 36 uA
XMNL vb_lo nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; one unit, about 1.4 times the core current at this Vds
XCLO vb_lo vdd cap_cmim w=36u l=36u ; 2 pF to vdd

* vb_bleed: a bleeder replica and an RF copy on one drain node, bd, held near the common node's level
XMRC bd vb_rf vss vss sg13_lv_nmos w=5u l=0.13u ng=3 ; RF copy, 1/4 of the RF device with its finger width
XMBD bd vb_bleed vdd vdd sg13_lv_pmos w=53u l=0.2u ng=6 ; bleeder replica, 1/3.62 of a bleeder: the bleeders take 90.6% of the RF current and the switches the rest
XRLS bd vb_bleed vss rppd w=1u l=24u b=0 ; 6.3 kohm: its drop puts bd about where the common node sits
XMLS vb_bleed nb vss vss sg13_lv_nmos w=20u l=1u ng=4 ; one unit, the level-shift current
XMPS bd pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; one unit, returns the level-shift current to bd
XCBL vb_bleed vdd cap_cmim w=36u l=36u ; 2 pF to vdd

* vb_sink: diode at the sink's density
XMPK vb_sink pb vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; three units, 75 uA
XMKD vb_sink vb_sink vss vss sg13_lv_nmos w=7.5u l=0.5u ng=1 ; 1/8 of a sink
XCSK vb_sink vss cap_cmim w=26u l=26u ; 1 pF decoupling

* vb_sf: follower replica over rhigh, so the IF outputs rest near 0.37 V
XMPF vb_sf pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; two units, 50 uA
XMFR vb_sf vb_sf sfs sfs sg13_lv_nmos w=2.5u l=0.13u ng=1 ; 1/12 of a follower, body tied to source
XIWR sfs vdd vss isolbox w=6u l=6u ; isolated p-well under the replica
XRSF sfs vss vss rhigh w=0.5u l=2.5u b=0 ; 7.7 kohm, its negative tempco flattens the PTAT unit current
XCSF vb_sf vss cap_cmim w=26u l=26u ; 1 pF decoupling

* estimated wire loads
XCW1 vb_rf vss cparasitic c=30f ; line to the mixer
XCW2 vb_lna vss cparasitic c=30f ; line to the LNA
XCW3 vb_lo vss cparasitic c=30f ; line to the mixer
XCW4 vb_bleed vss cparasitic c=30f ; line to the mixer
XCW5 vb_sf vss cparasitic c=30f ; line to the buffer
XCW6 vb_sink vss cparasitic c=30f ; line to the buffer
XCW7 vb_cas vss cparasitic c=30f ; line to the LNA
XCW8 pb vss cparasitic c=20f ; mirror gate line
XCW9 nb vss cparasitic c=20f ; mirror gate line
.ends
