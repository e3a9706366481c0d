* psrr bench with the KLU solver, for the time-step study
* typical corner, so that the deck runs by hand; signoff puts its own corner in place
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.include ../../../build/xschem/lna.spice
.include ../../../build/xschem/mixer.spice
.include ../../../build/xschem/bias.spice
.include ../../../build/xschem/ifbuf.spice
.include ../../../spice/coil.spice
.include ../../../spice/frontend.spice
.include ../../../benches/ports.spice

VDD vdd 0 dc {vdd} sin({vdd} 20m 10e6)
XRF rf_p rf_n terminated

XDUT vdd 0 rf_p rf_n lo_p lo_n if_p if_n frontend
XLO lo_p lo_n lo_drive
XIF if_p if_n if_load

* Copies of an RF device and a bleeder a side, driven from the circuit's nodes
* by controlled sources, give Vdsat and the bleeder current: the extracted
* mixer's own devices are split and renamed.
ERGP probe_g_p 0 xdut.xmix.g_p 0 1
ERDP probe_cn_p 0 xdut.xmix.cn_p 0 1
ERSP probe_src_p 0 xdut.msrc_p 0 1
XPRP probe_cn_p probe_g_p probe_src_p 0 sg13_lv_nmos w=20u l=0.13u ng=12
ERGN probe_g_n 0 xdut.xmix.g_n 0 1
ERDN probe_cn_n 0 xdut.xmix.cn_n 0 1
ERSN probe_src_n 0 xdut.msrc_n 0 1
XPRN probe_cn_n probe_g_n probe_src_n 0 sg13_lv_nmos w=20u l=0.13u ng=12
EBG probe_bleed 0 xdut.vb_bleed 0 1
XPBP probe_cn_p probe_bleed vdd vdd sg13_lv_pmos w=192u l=0.2u ng=24
XPBN probe_cn_n probe_bleed vdd vdd sg13_lv_pmos w=192u l=0.2u ng=24

* 300 ns of settling before the window: the IF coupling's decay must not read
* as ripple, and the follower gates must have reached vb_sf
.option method=gear reltol=1e-4 klu
.tran 10p 400n 290n 10p
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(if_p) v(if_n) v(xdut.xmix.g_p) v(xdut.xmix.g_n)
save v(xdut.lna_p) v(xdut.lna_n) v(xdut.xlna.d_p) v(xdut.xlna.d_n) v(xdut.lsrc_p) v(xdut.lsrc_n)
save v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmix.cn_p) v(xdut.xmix.cn_n) v(xdut.msrc_p) v(xdut.msrc_n) v(xdut.xmix.lg_p) v(xdut.xmix.lg_n)
save @n.xprp.nsg13_lv_nmos[vdss] @n.xprn.nsg13_lv_nmos[vdss] @n.xpbp.nsg13_lv_pmos[ids] @n.xpbn.nsg13_lv_pmos[ids] l.xdut.xlm1.l1#branch l.xdut.xlm2.l1#branch
save v(xdut.vb_rf) v(xdut.vb_sf) v(xdut.vb_lo) v(xdut.vb_lna) v(xdut.vb_bleed)
run
wrdata psrr.txt v(vdd) v(if_p) v(if_n) v(xdut.xmix.g_p) v(xdut.xmix.g_n) v(xdut.vb_rf) v(xdut.vb_sf) v(xdut.vb_lo) v(xdut.vb_lna) v(xdut.vb_bleed) v(xdut.lna_p) v(xdut.lna_n) v(xdut.xlna.d_p) v(xdut.xlna.d_n) v(xdut.lsrc_p) v(xdut.lsrc_n) v(xdut.mix_p) v(xdut.mix_n) v(xdut.xmix.cn_p) v(xdut.xmix.cn_n) v(xdut.msrc_p) v(xdut.msrc_n) v(xdut.xmix.lg_p) v(xdut.xmix.lg_n) @n.xprp.nsg13_lv_nmos[vdss] @n.xprn.nsg13_lv_nmos[vdss] @n.xpbp.nsg13_lv_pmos[ids] @n.xpbn.nsg13_lv_pmos[ids] l.xdut.xlm1.l1#branch l.xdut.xlm2.l1#branch
.endc
.end
