# Recorded runs

Runs that the design review asks for once, outside CI. Each names how it was made and whether the LNA and mixer were extracted or schematic. Every figure here is from transistors except those of the model bench's tolerance study, which come from the model.

## Crossing: ff transistors at 1.08 V and 125 C (design review R5), first cut

This crossing now runs in CI as the corner ff_hot_rbcs; the figures below are of the first cut's schematic.

Made in a copy of the project whose `signoff/anise.toml` had one more corner, `ff_hot_lowv` (process ff, 1.08 V, 125 C, bcs resistors and capacitors), with `signoff sim signoff/anise.toml BENCH --corner ff_hot_lowv` for each bench below. Every row that these benches judge holds there:

| bench | figures |
| --- | --- |
| chain | conv_gain_db 18.441, power_mw 18.085 |
| headroom | rf_vds_margin_min_v 0.175, switch_vds_cross_min_v 0.177, bleeder_vsd_min_v 0.368, switch_share 0.148, lna_cascode_vds_min_v 0.444, lna_input_vds_min_v 0.374, replica_feed_min_v 0.190, follower_out 0.374 V, vb_rf 0.862 V |
| plateau | gm_of_peak 0.964 at vb_rf 0.862 V (peak at 0.985 V) |
| sparam | s11_worst_db -12.11, lna_gain_db 16.22 |
| noise | nf_lna_db 2.73 |
| startup | idd_ma 16.56, settle_us 3.49 |

The chain gain there (18.44 dB) is as close to its limit as at ss_hot_rbcs (18.48 dB, in CI): the resistors at bcs lower both the LNA's and the mixer's load.

The crossing of slow transistors with bcs resistors at 1.08 V and 125 C runs in CI as the corner ss_hot_rbcs.

## Chain run length (design review R7)

Made in a copy of the project whose chain deck ran 1 us instead of 250 ns and whose post script opened its one-IF-period window at 900 ns instead of 150 ns, with `signoff sim signoff/anise.toml chain --corner tt` and `--corner ss_hot`:

| corner | 250 ns run (CI) | 1 us run | difference |
| --- | --- | --- | --- |
| tt | 22.405 dB | 22.407 dB | 0.002 dB |
| ss_hot | 20.303 dB | 20.319 dB | 0.016 dB |

Both lie within the 0.05 dB that the review allows, so the CI run keeps 250 ns.

## Time step and solver of the psrr and chain benches (design review P4)

The psrr and chain benches take most of the whole run's CPU time, so we tried two settings on each: a 20 ps step in place of 10 ps (both the print step and the largest step of `.tran`), and ngspice's KLU matrix solver in place of its default, Sparse 1.3. A setting may go into a bench only if every figure the bench prints moves by less than 0.1 dB, or 2 mV for a voltage, at the bench's binding corner. Neither saves CPU time, so both benches keep 10 ps and the default solver.

For psrr the binding corner is ss_cold, which holds the lowest supply_rejection of the last whole run (sample 2), the lowest RF margin and the lowest replica feed. For the chain it is ff_hot_rbcs, where the nominal conversion gain is lowest of the five corners. The chain bench prints no intercept; iip3 comes from the model bench, whose own decks this study leaves alone.

Each study deck in `signoff/records/timestep/` is its bench's deck with one setting changed, read by the bench's own post script. The runs were made with the LNA and mixer extracted and the bias cell and IF buffer schematic, as in CI:

```
signoff sim signoff/anise.toml psrr --corner ss_cold --samples 2
signoff sim signoff/records/timestep.toml psrr_20ps --corner ss_cold --samples 0
signoff sim signoff/records/timestep.toml psrr_klu --corner ss_cold --samples 0
signoff sim signoff/anise.toml chain --corner ff_hot_rbcs --samples 0
signoff sim signoff/records/timestep.toml chain_20ps --corner ff_hot_rbcs --samples 0
signoff sim signoff/records/timestep.toml chain_klu --corner ff_hot_rbcs --samples 0
```

The tables compare the nominal runs. CPU time is the user time of the `signoff sim` call, one ngspice thread, with other simulations sharing the machine, so it varies by about 5% from run to run. For the psrr bench it is the mean of its three runs at ss_cold (nominal and samples 1 and 2).

| psrr figure | 10 ps, Sparse (bench) | 20 ps | change | KLU | change |
| --- | --- | --- | --- | --- | --- |
| rejection_db | 34.586 | 34.523 | -0.063 dB | 34.588 | +0.002 dB |
| if_ripple_mv | 0.37301 | 0.37573 | +0.0027 mV | 0.37295 | -0.0001 mV |
| supply_ripple_mv | 20 | 20 | 0 | 20 | 0 |
| vb_rf_ripple_mv | 13.683 | 13.683 | 0 | 13.683 | 0 |
| rf_gate_ripple_mv | 13.004 | 13.004 | 0 | 13.004 | 0 |
| rf_vds_margin_min_v | 0.12261 | 0.12222 | -0.39 mV | 0.12229 | -0.32 mV |
| switch_vds_cross_min_v | 0.19141 | 0.19141 | 0 | 0.19141 | 0 |
| switch_gate_max_v | 1.3899 | 1.3899 | 0 | 1.3899 | 0 |
| bleeder_vsd_min_v | 0.44782 | 0.44760 | -0.22 mV | 0.44780 | -0.02 mV |
| switch_share | 0.12658 | 0.12685 | +0.00027 | 0.12658 | 0 |
| lna_cascode_vds_min_v | 0.59706 | 0.59704 | -0.02 mV | 0.59706 | 0 |
| lna_input_vds_min_v | 0.35273 | 0.35273 | 0 | 0.35273 | 0 |
| follower_out_min_v | 0.33529 | 0.33542 | +0.13 mV | 0.33529 | 0 |
| follower_out_max_v | 0.33529 | 0.33542 | +0.13 mV | 0.33529 | 0 |
| rf_feed_v, replica_feed_min_v | 0.047113 | 0.047113 | 0 | 0.047113 | 0 |
| sf_feed_v | 0.11036 | 0.11031 | -0.05 mV | 0.11036 | 0 |
| vb_rf_v | 1.0257 | 1.0257 | 0 | 1.0257 | 0 |
| vb_sf_v | 0.95655 | 0.95666 | +0.11 mV | 0.95655 | 0 |
| vb_lo_v | 1.0142 | 1.0142 | 0 | 1.0142 | 0 |
| vb_lna_v | 0.54407 | 0.54407 | 0 | 0.54407 | 0 |
| vb_bleed_v | 0.33405 | 0.33408 | +0.03 mV | 0.33405 | 0 |
| CPU seconds per run | 207 | 217 to 227 | | 193 to 200 | |

psrr at ss_cold, nominal, on the schematic with the LNA and mixer extracted, from the commands above (each study deck run twice, with the same figures).

| chain figure | 10 ps, Sparse (bench) | 20 ps | change | KLU | change |
| --- | --- | --- | --- | --- | --- |
| conv_gain_db | 20.234 | 19.811 | -0.423 dB | 20.234 | 0 |
| if_out_mv | 43.560 | 41.951 | -1.61 mV (-0.33 dB) | 43.560 | 0 |
| rf_pin_mv | 4.2401 | 4.2874 | +0.047 mV (+0.10 dB) | 4.2401 | 0 |
| power_mw | 20.201 | 20.201 | 0 | 20.201 | 0 |
| CPU seconds per run | 93 | 88 to 94 | | 84 to 91 | |

chain at ff_hot_rbcs, nominal, on the schematic with the LNA and mixer extracted, from the commands above (each study deck run twice, with the same figures).

At 20 ps the psrr figures hold the rule but the chain's gain falls by 0.42 dB, so the coarser step fails for the chain. It would not have paid in either bench. A scratch copy of the chain deck with `rusage all` after `run` (ff_hot_rbcs, not kept) shows why: ngspice's truncation-error control already holds the step near 10 to 15 ps, so at 20 ps it accepts 17499 points but rejects 5223 (25247 and 710 at 10 ps), and the Newton iterations fall by only 7% (73355 against 78675). Loading the devices takes 92 of the 101 s and factoring and solving the matrix about 5 s, so a faster solver cannot gain more than about 5%. KLU gave the same chain figures to five digits and moved the psrr RF margin by 0.3 mV. Its runs took from 10% less to 1% more time than the default solver's (96 s against 95 s for the chain at tt, run side by side), which is within the spread of the run times, so we keep the default solver rather than change the sign-off decks for a gain we cannot show.

The CPU time of one run of each bench at tt, with the benches as they stand, and the number of runs that the whole run of `signoff/anise.toml` makes of each:

| bench | CPU seconds per run at tt | runs in the whole run |
| --- | --- | --- |
| psrr | 145 | 45 (8 samples at each of the five corners, as switch_vds_mismatch adds ff_hot_rbcs, and one plain run at each) |
| chain | 94 | 21 (8 samples at ss_hot_rbcs and ff_hot_rbcs, and one plain run at each corner) |
| model | 258 | 5, and 5 more under the plateau_replica_wide fault |
| chainnoise | 104 | 5 |
| startup | 48 | 5, and 5 more under the startup_gate_tied fault |
| sparam, noise, plateau | about 1 | 5 each |

Each from `signoff sim signoff/anise.toml BENCH --corner tt --samples 0`, on the schematic with the LNA and mixer extracted, with up to six simulations sharing the 8 cores.

At these rates the whole run needs about 200 CPU minutes, or 25 minutes on 8 cores if every core were busy throughout. The other corners run longer (a psrr run takes 207 s at ss_cold against 145 s at tt), and the model bench, the chain noise bench and the plateau fault added 15 to 19 minutes after the other runs in the last three measured whole runs, which took 39 to 43 minutes. Since neither bench changes, we expect about 40 minutes on 8 cores again. This is an estimate, because no whole run was made for this study.

## The RF device's intercept against its gate bias (design review F9)

`make rfpair` runs `signoff sim signoff/records/twotone.toml rfpair` at the five corners and at ss_hot. The deck (`benches/rfpair.sp`) holds one RF device of the mixer (20 um, 12 fingers of 1.67 um, 0.13 um) with its 1.5 nH source coil, its drain 0.75 V under vdd, and sweeps its gate from 0.70 to 1.30 V under two tones of 30 mV a tone at 2.45 and 2.46 GHz; `benches/rfpair.py` takes the intercept at the gate from the weaker of the 2.44 and 2.47 GHz products in the drain current, and leaves the table in `rfpair_table.txt` of each corner's folder. The whole record took 21 s on 8 cores.

| corner | vb_rf today (V) | its IIP3 (dBV) | reach, vdd - 0.1 V | IIP3 at the reach (dBV) | today less the reach (dB) |
| --- | --- | --- | --- | --- | --- |
| tt | 1.062 | 2.47 | 1.10 | 3.04 | -0.57 |
| ss_cold | 1.026 | 0.36 | 0.98 | -0.35 | above the reach |
| ff_cold | 1.022 | 2.18 | 1.22 | 4.70 | -2.52 |
| ss_hot_rbcs | 0.995 | 1.86 | 0.98 | 1.60 | above the reach |
| ff_hot_rbcs | 0.945 | 1.97 | 0.98 | 2.67 | -0.70 |

`make rfpair` (schematic device and an ideal coil); vb_rf from the biascell bench at each corner. ss_hot reads as ss_hot_rbcs, because the deck holds no kit resistor or capacitor.

Above about 0.85 V the intercept rises with the gate bias at every corner, by about 1.5 dB per 0.1 V at the cold corners and 2 to 3 dB per 0.1 V hot, and it has no interior maximum over 0.70 to 1.30 V: the RF device's own third-order term keeps falling as it moves into strong inversion. The best bias is therefore as high as the driver of vb_rf allows. Today's vb_rf is within 1 dB of that at tt and ff_hot_rbcs, above it at ss_cold and ss_hot_rbcs, where its feed keeps less than 0.1 V (replica_feed, pending), and 2.5 dB short at ff_cold. The datasheet's plateau plot shows the sweep beside the gm plateau.

## Crossings outside CI, drawn cores

`make crossings` runs each block's shortest bench with `signoff sim signoff/records/crossings.toml BENCH --corner C --samples 0`, the LNA and mixer extracted, the bias cell and IF buffer schematic. The corners that CI runs (tt, ss_cold, ff_cold, ss_hot_rbcs, ff_hot_rbcs) are in the whole run. Corners: ss_hot (slow transistors, wcs passives, 1.08 V, 125 C), ss_cold_rbcs (slow transistors, bcs passives, 1.08 V, -40 C), ff_cold_rwcs (fast transistors, wcs passives, 1.32 V, -40 C), ff_hot_rwcs (fast transistors, wcs passives, 1.08 V, 125 C). The run took 27 min, one bench at a time.

| figure | row | ss_hot | ss_cold_rbcs | ff_cold_rwcs | ff_hot_rwcs |
| --- | --- | --- | --- | --- | --- |
| s11_worst_db | at most -7 | -12.43 | -11.93 | -10.54 | -11.43 |
| nf_lna_db | at most 5 | 3.008 | 2.236 | 1.915 | 2.771 |
| conv_gain_db | at least 18 | 22.10 | 21.96 | 25.26 | 21.46 |
| power_mw | (tt only) | 14.06 | 12.81 | 22.86 | 18.33 |
| idd_ma (start-up) | at least 5 | 12.83 | 11.59 | 17.13 | 16.80 |
| settle_us (start-up) | at most 10 | 4.045 | 4.275 | 2.916 | 3.862 |
| gm_of_peak | at least 0.9 | 0.9536 | 0.9191 | 0.9714 | 0.9884 |
| dgm_norm (/V) | -0.5 to 1.1 | 0.6209 | 0.9819 | 0.5948 | 0.3341 |
| rejection_db (no mismatch) | (30 with mismatch) | 39.45 | 41.59 | 36.05 | 36.08 |
| vb_rf_ripple_mv | at most 1 | **13.64** | **14.50** | **9.366** | **11.43** |
| rf_gate_ripple_mv | at most 6 | **12.76** | **13.98** | **10.56** | **10.93** |
| rf_vds_margin_min_v | at least 0.1 | 0.1847 | 0.1282 | 0.3234 | 0.1756 |
| switch_vds_cross_min_v | at least 0.15 | 0.2094 | 0.2514 | 0.1522 | **0.1356** |
| switch_gate_max_v | at most 1.65 | 1.348 | 1.385 | 1.606 | 1.334 |
| bleeder_vsd_min_v | at least 0.25 | 0.3842 | 0.442 | 0.4147 | 0.3355 |
| switch_share | at most 0.25 | 0.09251 | 0.1279 | 0.07983 | 0.07207 |
| lna_cascode_vds_min_v | at least 0.3 | 0.5348 | 0.6075 | 0.5189 | 0.4251 |
| lna_input_vds_min_v | at least 0.25 | 0.3204 | 0.339 | 0.6001 | 0.3784 |
| follower_out_min_v | at least 0.3 | 0.3687 | **0.2994** | 0.4347 | 0.4351 |
| follower_out_max_v | at most 0.45 | 0.3687 | 0.2994 | 0.4347 | 0.4351 |
| replica_feed_min_v | at least 0.1 | **0.0796** | **0.0469** | 0.3113 | 0.1315 |

`make crossings` on commit d282d6c's circuits (unchanged since), LNA and mixer extracted; figures copied from its log. The psrr figures are read over one ripple period, as in CI.

Every miss is on the pending list. vb_rf and the RF gates carry 9 to 15 mV of the supply ripple, as at the CI corners (design review F6). At ff_hot_rwcs the switch Vds at the LO crossing is 0.136 V: the switch current follows the RF current, so the wcs loads drop more, while the fast switches have the lowest Vgs, and the supply's trough takes another 8 mV. At ss_cold_rbcs the IF outputs rest at 0.299 V: the follower replica's rhigh resistor sits at its low end while the PTAT unit current is at its lowest. replica_feed misses at ss_hot and ss_cold_rbcs as at ss_cold and ss_hot_rbcs. ss_hot meets every other row.

## Solver tolerance of the model bench (design review F8)

Every deck of the model bench sets its method and its three tolerances on one `.option` line, and the bench refuses a deck that leaves any of them to ngspice's defaults. `make tolerance` runs `signoff sim -j $(TOLERANCE_JOBS) --out build/tolerance signoff/records/tolerance.toml model_tight model_own` at the six corners, two runs at a time unless TOLERANCE_JOBS is set. model_own is the model bench as CI runs it, and model_tight the same bench with reltol, vntol and abstol of every deck divided by ten (`benches/model.py --tighten 10`). `benches/model/tolerance.py` then prints the table and fails if iip3 moves by more than 0.1 dB at any corner. The block columns give the change of each block's intercept at the pins, and CPU is the ngspice time of one run of the bench.

The run below had the LNA, mixer and chain decks at reltol 1e-5, vntol 1 nV and abstol 0.1 pA, and the model's two decks at reltol 1e-8, vntol 10 pV and abstol 1 fA:

| corner | iip3 (dBm) | tenfold tighter (dBm) | change (dB) | LNA fit change (dB) | mixer fit change (dB) | least IM3 in a fit (uV) | CPU (min) | CPU tighter (min) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_cold | -17.71 | -17.89 | -0.180 | +0.329 | -0.229 | 1.5 | 10.8 | 19.1 |

Made with `make tolerance TOLERANCE_CORNERS="ff_cold ss_hot"`. The figures come from the model fitted to the extracted LNA and mixer, with the bias cell and IF buffer schematic. At ss_hot the tighter run read -17.42 dBm (19.0 CPU min), but the run at the decks' own tolerance stopped in the LNA's fit, whose two third-order products differed by 4.83 dB, and its mixer fit gave a third-order term 2 dB smaller than the tighter run's. tt, ss_cold, ss_hot_rbcs and ff_hot_rbcs were not run by the target.

The study therefore fails at reltol 1e-5: at ff_cold the mixer's fit moves by 0.23 dB and carries the intercept 0.18 dB down, and at ss_hot the LNA's fit breaks. The fits' smallest products, 1.1 to 2.3 uV, lie far above vntol but below reltol times the nodes' bias of about 1 V. The LNA and mixer decks now run at reltol 1e-6, vntol 0.1 nV and abstol 0.01 pA, where every fit above held. The chain deck gives only the transistors' gain for model_agreement and stays at 1e-5. From the tighter runs above, this costs an estimated 16 CPU min a corner against about 11 at 1e-5 and 8 at the former 1e-4. The study at these tolerances, `make tolerance TOLERANCE_JOBS=7` at the six corners (1e-6 against 1e-7 for the LNA and mixer, 1e-5 against 1e-6 for the chain deck, 1e-8 against 1e-9 for the model's decks), took 54 min on 8 cores:

| corner | iip3 (dBm) | tenfold tighter (dBm) | change (dB) | LNA fit change (dB) | mixer fit change (dB) | least IM3 in a fit (uV) | CPU (min) | CPU tighter (min) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_cold | -17.88 | -17.93 | -0.055 | -0.560 | -0.021 | 1.6 | 14.4 | 26.5 |
| ss_hot | -17.40 | -17.21 | +0.195 | +0.691 | +0.193 | 1.1 | 16.8 | 25.9 |
| ff_hot_rbcs | -17.50 | -17.16 | +0.335 | +1.671 | +0.352 | 0.4 | 14.5 | 23.4 |
| ss_hot_rbcs | -15.50 | -15.29 | +0.207 | +0.055 | +0.242 | 0.7 | 15.5 | 26.4 |
| tt | -15.25 | -15.20 | +0.047 | -0.492 | +0.102 | 0.7 | 16.2 | 26.9 |
| ss_cold | -15.61 | -15.61 | +0.001 | +0.426 | -0.023 | 1.4 | 17.3 | 30.1 |

`make tolerance TOLERANCE_JOBS=7` on commit 2cbc56d's circuits and decks; model fitted to the extracted LNA and mixer, bias cell and IF buffer schematic.

The study holds at ff_cold, where the iip3 row binds (-17.88 dBm, 0.12 dB inside the limit), and at tt and ss_cold, and fails at the three hot corners by 0.2 to 0.34 dB, through the mixer's fit and at ff_hot_rbcs the LNA's. Those are the corners whose fits hold the smallest third-order products (0.4 to 1.1 uV), so the next step is a larger fit level there rather than a tighter solver; every run still holds the -18 dBm row. The model_fit_tolerance item stays on the pending list.

At ss_cold the same bench ran by hand before the model's decks were tightened, every deck at reltol 1e-5 and then 1e-6. There the mixer's fit moved by 0.003 dB while the model's intercept moved 0.61 dB, from -15.84 to -15.23 dBm. Running the model's two-tone deck again on those runs' parameters (vntol and abstol scaled with reltol) showed that the move was the two-tone deck's own:

| two-tone reltol | parameters fitted at 1e-5 (dBm) | parameters fitted at 1e-6 (dBm) | time of the deck (s) |
| --- | --- | --- | --- |
| 1e-5 | -15.84 | -16.91 | 6 |
| 1e-6 | -15.20 | -15.23 | 11 |
| 1e-7 | not run | -15.54 | 21 |
| 1e-8 | -15.60 | -15.61 | 46 |
| 1e-9 | not run | -15.63 | 98 |

With the two-tone at 1e-8 and 1e-9, the ss_cold pair reads -15.60 and -15.63 dBm. The model's decks take seconds, so they run at reltol 1e-8. The model's products at the IF output (6 to 13 uV at -50 dBm a tone) lie far above their vntol.

## Two-tone intercept of the transistor chain (design review F3 and R6)

`make twotone` runs `signoff sim signoff/records/twotone.toml twotone --at prf=-50,-44` at every corner of `signoff/anise.toml`, with the LNA and mixer extracted and the bias cell and IF buffer schematic, and prints the table below with `benches/twotone_table.py`. Each run feeds tones at 2.460 and 2.461 GHz, each at the power named, available from 100 ohm differential; it runs 1.45 us and reads a 1 us window from 450 ns, so the 9, 10, 11 and 12 MHz products each fill whole periods. The intercept is taken from each third-order product (9 and 12 MHz) against the mean of the two fundamentals; the slopes are those of the products and fundamentals between the two levels, in dB per dB. Both levels lie 14 dB or more below the level where the RF current swing would reach the switch current (about -30 dBm a tone at tt, estimated from the switch current and the RF pair's gm, not simulated). The whole run took 18 min on 8 cores.

| corner | tone (dBm) | gain (dB) | IIP3 from 9 MHz (dBm) | IIP3 from 12 MHz (dBm) | IM3 slope | fundamental slope |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -50.0 | 23.22 | -14.64 | -14.59 | 2.95 | 1.00 |
| tt | -44.0 | 23.20 | -14.49 | -14.43 | 2.95 | 1.00 |
| ss_hot | -50.0 | 22.15 | -16.79 | -16.86 | 3.01 | 0.99 |
| ss_hot | -44.0 | 22.12 | -16.87 | -16.88 | 3.01 | 0.99 |
| ss_cold | -50.0 | 22.79 | -14.47 | -14.24 | 3.01 | 1.00 |
| ss_cold | -44.0 | 22.77 | -14.46 | -14.32 | 3.01 | 1.00 |
| ff_cold | -50.0 | 24.34 | -17.09 | -17.19 | 3.01 | 0.99 |
| ff_cold | -44.0 | 24.30 | -17.14 | -17.23 | 3.01 | 0.99 |
| ss_hot_rbcs | -50.0 | 20.37 | -14.99 | -14.93 | 3.07 | 1.00 |
| ss_hot_rbcs | -44.0 | 20.35 | -15.19 | -15.17 | 3.07 | 1.00 |
| ff_hot_rbcs | -50.0 | 20.30 | -16.76 | -16.87 | 3.02 | 0.99 |
| ff_hot_rbcs | -44.0 | 20.27 | -16.83 | -16.93 | 3.02 | 0.99 |

The table is from a rerun of `make twotone` on the circuits of commit d282d6c (unchanged since), which repeated the earlier record to 0.02 dB; ss_hot stays in it although it left CI.

The two products agree within 0.25 dB and the products grow at 2.95 to 3.07 dB per dB, so the intercepts are third-order and free of the coupling's start-up transient. Every corner holds the specification's -18 dBm; the margin is 0.8 dB at ff_cold and 1.1 dB at ss_hot and ff_hot_rbcs, short of the 2 dB the design review aims for, and 2.8 to 3.6 dB elsewhere.

Earlier two-tone runs that led to this design, each of the schematic at -50 dBm a tone (the second also at -44 dBm, through `make twotone`):

| design | worst intercept | where | note |
| --- | --- | --- | --- |
| first cut, vb_rf 0.15 V under the gm peak | -15.2 dBm at tt | scratch run at tt only | |
| switch current from four PTAT units, vb_rf 0.07 V under the peak | -18.6 dBm | ff_cold | missed; switches at 7% of the RF current there |
| switch current at about 11% of the RF current (a 54 um bleeder replica) | -16.0 dBm | ff_cold | scratch run at ff_cold only, with the first cut's LNA |
