* bench ports: LO drive, terminations and the IF load

* 400 mV peak a side behind 50 ohm a side
.subckt lo_drive lo_p lo_n
VLOP src_p 0 dc 0 sin(0 0.4 2.45e9)
VLON src_n 0 dc 0 sin(0 -0.4 2.45e9)
RLOP src_p lo_p 50
RLON src_n lo_n 50
.ends lo_drive

.subckt terminated p n
RP p 0 50
RN n 0 50
.ends terminated

* 1 pF in parallel with 10 kohm a side
.subckt if_load if_p if_n
CP if_p 0 1p
CN if_n 0 1p
RP if_p 0 10k
RN if_n 0 10k
.ends if_load
