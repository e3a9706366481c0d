# anise-downmix datasheet

Written by doc/datasheet.py from the last whole run of `signoff run signoff/anise.toml`
(build/signoff/anise): every figure below is from the schematic (leaf cells netlisted from
xschem, junction areas from the kit's models, estimated wire loads, coils of Q = 10). Nothing
is extracted and no figure is from the model, which is not built yet. Corners: tt (1.2 V, 27 C),
ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C), and ss_hot_rbcs
(slow transistors with bcs resistors, 1.08 V, 125 C). supply_rejection has 8 mismatch samples
at each of its four corners.

## Rows at every corner

| row | unit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| conv_gain_tt | dB | 22.41 | - | - | - | - |
| conv_gain | dB | 22.41 | 20.3 | 22.09 | 22.98 | 18.48 |
| s11 | dB | -12.02 | -11.32 | -11.32 | -10.84 | -12.11 |
| nf_lna | dB | 2.318 | 2.95 | 2.273 | 1.857 | 2.879 |
| supply_rejection | dB | 50.28 to 75.38 (8 samples) | 51.46 to 70.18 (8 samples) | 51.32 to 66.24 (8 samples) | 52.31 to 62.67 (8 samples) | - |
| power | mW | 17.86 | - | - | - | - |
| startup_current | mA | 14.69 | 12.25 | 10.65 | 15.49 | 13.66 |
| startup_time | us | 3.183 | 3.94 | 4.118 | 2.779 | 3.926 |
| iip3 | dBm | - | - | - | - | - |
| model_agreement | dB | - | - | - | - | - |
| nf_dsb | dB | - | - | - | - | - |
| rf_vds_margin | V | 0.2436 | 0.1437 | 0.116 | 0.4025 | 0.1222 |
| switch_vds | V | 0.2235 | 0.2104 | 0.2381 | 0.2545 | 0.2411 |
| bleeder_vsd | V | 0.4241 | 0.4267 | 0.4606 | 0.385 | 0.432 |
| switch_share |  | 0.136 | 0.1703 | 0.1627 | 0.114 | 0.1977 |
| lna_cascode_vds | V | 0.5406 | 0.537 | 0.6004 | 0.5339 | 0.5518 |
| lna_input_vds | V | 0.4687 | 0.3352 | 0.3681 | 0.6012 | 0.3156 |
| follower_low | V | 0.4026 | 0.3586 | 0.3187 | 0.3602 | 0.3153 |
| follower_high | V | 0.4026 | 0.3586 | 0.3187 | 0.3602 | 0.3153 |
| replica_feed | V | 0.2121 | 0.1208 | 0.08516 | 0.4081 | 0.1262 |
| plateau_gm |  | 0.9525 | 0.9433 | 0.9179 | 0.9247 | 0.9473 |

## Figures that the benches print

Each bench's post script prints more than its rows; these are the values at each corner.
The psrr bench's per-sample figures are in its run folders.

### chain

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- |
| rf_pin_mv | 4.465 | 4.431 | 4.354 | 4.53 | 4.489 |
| if_out_mv | 58.9 | 45.88 | 55.38 | 63.82 | 37.67 |
| conv_gain_db | 22.41 | 20.3 | 22.09 | 22.98 | 18.48 |
| power_mw | 17.86 | 13.43 | 11.77 | 20.69 | 14.97 |

### sparam

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- |
| s11_worst_db | -12.02 | -11.32 | -11.32 | -10.84 | -12.11 |
| s11_worst_ghz | 2.65 | 2.25 | 2.65 | 2.65 | 2.25 |
| lna_cin_ff | 439.3 | 426.4 | 443.6 | 453.2 | 432.4 |
| zin_real_ohm | 98.67 | 98.08 | 93.32 | 99.47 | 100.4 |
| zin_imag_ohm | 4.424 | -4.481 | 7.3 | 13.52 | -0.2831 |
| lna_gain_db | 16.16 | 16.25 | 14.61 | 15.85 | 15.65 |

### noise

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- |
| nf_lna_db | 2.318 | 2.95 | 2.273 | 1.857 | 2.879 |
| input_noise_nv | 1.063 | 1.248 | 1.05 | 0.9245 | 1.227 |

### headroom

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- |
| lna_cascode_vds_min_v | 0.5406 | 0.537 | 0.6004 | 0.5339 | 0.5518 |
| lna_input_vds_min_v | 0.4687 | 0.3352 | 0.3681 | 0.6012 | 0.3156 |
| rf_vds_margin_min_v | 0.2436 | 0.1437 | 0.116 | 0.4025 | 0.1222 |
| switch_vds_cross_min_v | 0.2235 | 0.2104 | 0.2381 | 0.2545 | 0.2411 |
| bleeder_vsd_min_v | 0.4241 | 0.4267 | 0.4606 | 0.385 | 0.432 |
| switch_share | 0.136 | 0.1703 | 0.1627 | 0.114 | 0.1977 |
| vb_rf_v | 0.9576 | 0.9478 | 0.9948 | 0.9085 | 0.9538 |
| vb_sf_v | 0.9879 | 0.9592 | 0.9564 | 0.9119 | 0.931 |
| vb_lo_v | 1.143 | 1.015 | 1.041 | 1.267 | 1.014 |
| vb_lna_v | 0.4828 | 0.4885 | 0.5441 | 0.4654 | 0.5067 |
| vb_bleed_v | 0.4067 | 0.326 | 0.2741 | 0.5651 | 0.3303 |
| rf_feed_v | 0.2424 | 0.1322 | 0.08516 | 0.4115 | 0.1262 |
| sf_feed_v | 0.2121 | 0.1208 | 0.1236 | 0.4081 | 0.149 |
| replica_feed_min_v | 0.2121 | 0.1208 | 0.08516 | 0.4081 | 0.1262 |
| follower_out_min_v | 0.4026 | 0.3586 | 0.3187 | 0.3602 | 0.3153 |
| follower_out_max_v | 0.4026 | 0.3586 | 0.3187 | 0.3602 | 0.3153 |

### plateau

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- |
| vb_rf_v | 0.9577 | 0.9479 | 0.9949 | 0.9086 | 0.9538 |
| id_ma | 3.871 | 2.888 | 3.471 | 3.975 | 2.944 |
| gm_ms | 13.05 | 9.328 | 13.17 | 15.21 | 9.367 |
| gm_over_id | 3.372 | 3.229 | 3.794 | 3.825 | 3.181 |
| gm_of_peak | 0.9525 | 0.9433 | 0.9179 | 0.9247 | 0.9473 |
| vgs_peak_v | 1.105 | 1.135 | 1.19 | 1.07 | 1.135 |
| dgm_norm | 0.7426 | 0.7138 | 1.001 | 1.028 | 0.6809 |
| d2gm_norm | -6.284 | -5.085 | 32.19 | -35.79 | -4.976 |

### startup

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs |
| --- | --- | --- | --- | --- | --- |
| idd_fast_ma | 14.69 | 12.25 | 10.65 | 15.49 | 13.66 |
| idd_slow_ma | 14.69 | 12.25 | 10.65 | 15.49 | 13.66 |
| idd_ma | 14.69 | 12.25 | 10.65 | 15.49 | 13.66 |
| settle_fast_us | 0.02064 | 0.2459 | 0.08641 | 0.04235 | 0.2105 |
| settle_slow_us | 3.183 | 3.94 | 4.118 | 2.779 | 3.926 |
| settle_us | 3.183 | 3.94 | 4.118 | 2.779 | 3.926 |

## Plateau of the RF device

![gm of the degenerated RF device against Vgs at four corners, vb_rf marked](plateau.png)

doc/plateau.png is drawn by doc/plots.py (`make plots`) from fresh plateau runs of the schematic.
