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

## Crossings outside CI, drawn cores

`make crossings` runs each block's shortest bench with `signoff sim signoff/records/crossings.toml BENCH --corner C --samples 0`, the LNA and mixer extracted, the bias cell and IF buffer schematic. The crossings that CI already runs (ss_cold, ss_hot_rbcs, ff_hot_rbcs) are in the whole run. Corners: ss_cold_rbcs (slow transistors, bcs passives, 1.08 V, -40 C), ff_cold_rwcs (fast transistors, wcs passives, 1.32 V, -40 C), ff_hot_rwcs (fast transistors, wcs passives, 1.08 V, 125 C).

| figure | row | ss_cold_rbcs | ff_cold_rwcs | ff_hot_rwcs |
| --- | --- | --- | --- | --- |
| s11_worst_db | at most -7 | -11.93 | -10.54 | -11.43 |
| nf_lna_db | at most 5 | 2.24 | 1.92 | 2.77 |
| conv_gain_db | at least 18 | 21.96 | 25.26 | 21.46 |
| power_mw | (tt only) | 12.81 | 22.86 | 18.33 |
| idd_ma (start-up) | at least 5 | 11.59 | 17.13 | 16.80 |
| settle_us (start-up) | at most 10 | 4.28 | 2.92 | 3.86 |
| gm_of_peak | at least 0.9 | 0.919 | 0.971 | 0.988 |
| dgm_norm (/V) | -0.5 to 1.1 | 0.784 | 0.495 | 0.334 |
| rf_vds_margin_min_v | at least 0.1 | 0.136 | 0.339 | 0.185 |
| switch_vds_cross_min_v | at least 0.15 | 0.259 | 0.157 | **0.144** |
| switch_gate_max_v | at most 1.65 | 1.371 | 1.593 | 1.322 |
| bleeder_vsd_min_v | at least 0.25 | 0.454 | 0.431 | 0.346 |
| switch_share | at most 0.25 | 0.126 | 0.080 | 0.072 |
| lna_cascode_vds_min_v | at least 0.3 | 0.609 | 0.520 | 0.426 |
| lna_input_vds_min_v | at least 0.25 | 0.354 | 0.615 | 0.393 |
| follower_out_min_v | at least 0.3 | **0.293** | 0.421 | 0.428 |
| follower_out_max_v | at most 0.45 | 0.293 | 0.421 | 0.428 |
| replica_feed_min_v | at least 0.1 | **0.053** | 0.322 | 0.140 |

Three figures miss their rows, and each is on the pending list. At ff_hot_rwcs the switch Vds at the LO crossing is 0.144 V: the switch current follows the RF current, so the wcs loads drop more, while the fast switches have the lowest Vgs. At ss_cold_rbcs the IF outputs rest at 0.293 V: the follower replica's rhigh resistor sits at its low end while the PTAT unit current is at its lowest. replica_feed misses there as at ss_cold.

## Solver tolerance of the model bench (design review F8)

Every deck of the model bench sets its method and its three tolerances on one `.option` line, and the bench refuses a deck that leaves any of them to ngspice's defaults. `make tolerance` runs `signoff sim -j 2 --out build/tolerance signoff/records/tolerance.toml model_tight model_own` at the six corners, two runs at a time. model_own is the model bench as CI runs it, and model_tight the same bench with reltol, vntol and abstol of every deck divided by ten (`benches/model.py --tighten 10`). `benches/model/tolerance.py` then prints the table and fails if iip3 moves by more than 0.1 dB at any corner. The block columns give the change of each block's intercept at the pins, and CPU is the ngspice time of one run of the bench.

The run below had the LNA, mixer and chain decks at reltol 1e-5, vntol 1 nV and abstol 0.1 pA, and the model's two decks at reltol 1e-8, vntol 10 pV and abstol 1 fA:

| corner | iip3 (dBm) | tenfold tighter (dBm) | change (dB) | LNA fit change (dB) | mixer fit change (dB) | least IM3 in a fit (uV) | CPU (min) | CPU tighter (min) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_cold | -17.71 | -17.89 | -0.180 | +0.329 | -0.229 | 1.5 | 10.8 | 19.1 |

Made with `make tolerance TOLERANCE_CORNERS="ff_cold ss_hot"`. The figures come from the model fitted to the extracted LNA and mixer, with the bias cell and IF buffer schematic. At ss_hot the tighter run read -17.42 dBm (19.0 CPU min), but the run at the decks' own tolerance stopped in the LNA's fit, whose two third-order products differed by 4.83 dB, and its mixer fit gave a third-order term 2 dB smaller than the tighter run's. tt, ss_cold, ss_hot_rbcs and ff_hot_rbcs were not run by the target.

The study therefore fails at reltol 1e-5: at ff_cold the mixer's fit moves by 0.23 dB and carries the intercept 0.18 dB down, and at ss_hot the LNA's fit breaks. The fits' smallest products, 1.1 to 2.3 uV, lie far above vntol but below reltol times the nodes' bias of about 1 V. The LNA and mixer decks now run at reltol 1e-6, vntol 0.1 nV and abstol 0.01 pA, where every fit above held. The chain deck gives only the transistors' gain for model_agreement and stays at 1e-5. From the tighter runs above, this costs an estimated 16 CPU min a corner against about 11 at 1e-5 and 8 at the former 1e-4. The study at these tolerances (1e-6 against 1e-7) has not been run yet.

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
| ss_cold | -50.0 | 22.79 | -14.47 | -14.22 | 3.01 | 1.00 |
| ss_cold | -44.0 | 22.77 | -14.46 | -14.32 | 3.01 | 1.00 |
| ff_cold | -50.0 | 24.34 | -17.09 | -17.19 | 3.01 | 0.99 |
| ff_cold | -44.0 | 24.30 | -17.14 | -17.23 | 3.01 | 0.99 |
| ss_hot_rbcs | -50.0 | 20.37 | -14.99 | -14.93 | 3.07 | 1.00 |
| ss_hot_rbcs | -44.0 | 20.35 | -15.19 | -15.17 | 3.07 | 1.00 |
| ff_hot_rbcs | -50.0 | 20.30 | -16.76 | -16.87 | 3.02 | 0.99 |
| ff_hot_rbcs | -44.0 | 20.27 | -16.83 | -16.93 | 3.02 | 0.99 |

The two products agree within 0.25 dB and the products grow at 2.95 to 3.07 dB per dB, so the intercepts are third-order and free of the coupling's start-up transient. Every corner holds the specification's -18 dBm; the margin is 0.8 dB at ff_cold and 1.1 dB at ss_hot and ff_hot_rbcs, short of the 2 dB the design review aims for, and 2.8 to 3.6 dB elsewhere.

Earlier two-tone runs that led to this design, each of the schematic at -50 dBm a tone (the second also at -44 dBm, through `make twotone`):

| design | worst intercept | where | note |
| --- | --- | --- | --- |
| first cut, vb_rf 0.15 V under the gm peak | -15.2 dBm at tt | scratch run at tt only | |
| switch current from four PTAT units, vb_rf 0.07 V under the peak | -18.6 dBm | ff_cold | missed; switches at 7% of the RF current there |
| switch current at about 11% of the RF current (a 54 um bleeder replica) | -16.0 dBm | ff_cold | scratch run at ff_cold only, with the first cut's LNA |
