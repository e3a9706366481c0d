# Recorded runs

Runs that the design review asks for once, outside CI. Each names how it was made; all are of the schematic (leaf cells netlisted from xschem, no extraction, no model).

## Crossing: ff transistors at 1.08 V and 125 C (design review R5)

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
