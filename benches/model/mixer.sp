* model fit, mixer: two tones at 2.48 and 2.49 GHz at its pins, LO running, the IF buffer and IF load after it
.include header.spice
.include cells.spice
.include coil.spice
.include ports.spice

* vtone is a tone's open-circuit amplitude, differential, behind 50 ohm a side
.param vtone=4m
VDD vdd 0 {vdd}
VRFP1 rf_src_p rf_mid_p dc 0 sin(0 {vtone/2} 2.480e9)
VRFP2 rf_mid_p 0 dc 0 sin(0 {vtone/2} 2.490e9)
VRFN1 rf_src_n rf_mid_n dc 0 sin(0 {-vtone/2} 2.480e9)
VRFN2 rf_mid_n 0 dc 0 sin(0 {-vtone/2} 2.490e9)
RRFP rf_src_p in_p 50
RRFN rf_src_n in_n 50

XMIX vdd 0 in_p in_n lo_p lo_n mix_p mix_n msrc_p msrc_n vb_rf vb_lo vb_bleed mixer
XLM1 msrc_p 0 coil l=1.5n
XLM2 msrc_n 0 coil l=1.5n
XBUF vdd 0 mix_p mix_n if_p if_n vb_sf vb_sink ifbuf
XBIAS vdd 0 vb_lna vb_cas vb_rf vb_lo vb_bleed vb_sf vb_sink bias
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

* Copies of the bleeders, driven from the circuit's nodes, give the bleeder
* current, and the coils the RF device current: the switches carry the rest.
EBG probe_bleed 0 vb_bleed 0 1
ERDP probe_cn_p 0 xmix.cn_p 0 1
ERDN probe_cn_n 0 xmix.cn_n 0 1
VBLP probe_cn_p probe_d_p 0
VBLN probe_cn_n probe_d_n 0
XPBP probe_d_p probe_bleed vdd vdd sg13_lv_pmos w=192u l=0.2u ng=24
XPBN probe_d_n probe_bleed vdd vdd sg13_lv_pmos w=192u l=0.2u ng=24

* probe of the output impedance and the follower's gain, open in the transient
IZOUT mix_p mix_n dc 0 ac 1

* The IF tones at 30 and 40 MHz put the products at 20 and 50 MHz, clear of
* the 10 MHz beat, and the 100 ns window holds whole periods of all. Little of
* the IF coupling's start-up reaches those bins after 50 ns, and the levels
* come in both signs so that the fit can part the LO's own start-up from them.
.option method=gear reltol=1e-6 vntol=1e-10 abstol=1e-14
.control
set wr_singlescale
set wr_vecnames
ac lin 4 10meg 40meg
let zr = real(v(mix_p) - v(mix_n))
let zi = imag(v(mix_p) - v(mix_n))
let fr = real((v(if_p) - v(if_n)) / (v(mix_p) - v(mix_n)))
let fi = imag((v(if_p) - v(if_n)) / (v(mix_p) - v(mix_n)))
wrdata mixer_ac.txt zr zi fr fi
save v(in_p) v(in_n) v(mix_p) v(mix_n) l.xlm1.l1#branch l.xlm2.l1#branch i(vblp) i(vbln)
foreach level 4m 8m -8m
  alterparam vtone = $level
  reset
  tran 10p 150n 0 10p
  wrdata mixer_tones_$level v(in_p) v(in_n) v(mix_p) v(mix_n) l.xlm1.l1#branch l.xlm2.l1#branch i(vblp) i(vbln)
end
.endc
.end
