# anise-downmix datasheet

Written by doc/datasheet.py from the last whole run of `signoff run signoff/anise.toml`
(build/signoff/anise). The LNA and mixer cores are drawn and extracted with capacitance only;
the bias cell and IF buffer are schematic netlists (junction areas from the kit's models,
estimated wire loads); coils have Q = 10. No figure is from the model, which is not built yet.
Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V,
-40 C), and the crossings ss_hot_rbcs and ff_hot_rbcs (slow or fast transistors with bcs
passives, 1.08 V, 125 C). supply_rejection has 8 mismatch samples at each of its four corners,
the rows named *_mismatch 8 samples at each of theirs.

## Rows at every corner

| row | unit | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- | --- |
| conv_gain_tt | dB | 23.19 | - | - | - | - | - |
| conv_gain | dB | 23.19 | 22.1 | 22.76 | 24.27 | 20.3 | 20.23 |
| s11 | dB | -11.85 | -12.43 | -11.36 | -11.38 | -12.33 | -12.35 |
| nf_lna | dB | 2.339 | 3.008 | 2.376 | 1.852 | 2.903 | 2.708 |
| supply_rejection | dB | 34.25 to 40.91 (8 samples) | 36.01 to 39.83 (8 samples) | 31.34 to 35.95 (8 samples) | 36.03 to 41.92 (8 samples) | - | - |
| power | mW | 20.99 | - | - | - | - | - |
| startup_current | mA | 17.25 | 12.83 | 10.81 | 19.09 | 14.21 | 18.51 |
| startup_time | us | 3.861 | 4.045 | 4.292 | 2.953 | 4.015 | 3.843 |
| iip3 | dBm | - | - | - | - | - | - |
| model_agreement | dB | - | - | - | - | - | - |
| nf_dsb | dB | - | - | - | - | - | - |
| rf_vds_margin | V | 0.189 | 0.1933 | 0.1322 | 0.3186 | 0.1965 | 0.1841 |
| switch_vds | V | 0.1803 | 0.22 | 0.1984 | 0.1961 | 0.2607 | 0.1799 |
| bleeder_vsd | V | 0.454 | 0.3968 | 0.4613 | 0.4299 | 0.3921 | 0.3403 |
| switch_share |  | 0.09373 | 0.09256 | 0.1245 | 0.08296 | 0.09293 | 0.07446 |
| lna_cascode_vds | V | 0.5391 | 0.5357 | 0.5989 | 0.5325 | 0.5509 | 0.4425 |
| lna_input_vds | V | 0.4686 | 0.3352 | 0.368 | 0.6012 | 0.3156 | 0.374 |
| follower_low | V | 0.4059 | 0.3635 | 0.3225 | 0.3667 | 0.3195 | 0.3769 |
| follower_high | V | 0.4059 | 0.3636 | 0.3226 | 0.3667 | 0.3195 | 0.3769 |
| replica_feed | V | 0.1383 | 0.08684 | 0.05409 | 0.2985 | 0.08539 | 0.1345 |
| rf_vds_margin_mismatch | V | 0.1663 to 0.2054 (8 samples) | - | 0.1061 to 0.1417 (8 samples) | - | 0.1718 to 0.2122 (8 samples) | 0.1603 to 0.202 (8 samples) |
| switch_vds_mismatch | V | 0.1552 to 0.1843 (8 samples) | - | 0.1703 to 0.2012 (8 samples) | - | 0.2425 to 0.2597 (8 samples) | 0.1621 to 0.1777 (8 samples) |
| follower_low_mismatch | V | 0.4023 to 0.4398 (8 samples) | - | 0.3174 to 0.3447 (8 samples) | - | 0.3181 to 0.3333 (8 samples) | 0.3754 to 0.3967 (8 samples) |
| switch_gate_stress | V | 1.464 | 1.336 | 1.378 | 1.586 | 1.335 | 1.314 |
| conv_gain_mismatch | dB | - | - | - | - | 19.84 to 20.6 (8 samples) | 19.84 to 20.37 (8 samples) |
| plateau_gm |  | 0.9891 | 0.9536 | 0.9182 | 0.9833 | 0.9545 | 0.9902 |
| plateau_slope | /V | 0.3091 | 0.6207 | 1.011 | 0.4594 | 0.6134 | 0.3038 |
| plateau_slope_tracking | /V | 0.3091 | - | - | 0.4594 | - | 0.3038 |

## Figures that the benches print

Each bench's post script prints more than its rows; these are the values at each corner.
The psrr bench's per-sample figures are in its run folders.

### chain

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| rf_pin_mv | 4.19 | 4.162 | 4.136 | 4.23 | 4.209 | 4.24 |
| if_out_mv | 60.46 | 52.99 | 56.86 | 69.16 | 43.55 | 43.56 |
| conv_gain_db | 23.19 | 22.1 | 22.76 | 24.27 | 20.3 | 20.23 |
| power_mw | 20.99 | 14.06 | 11.95 | 25.5 | 15.56 | 20.2 |

### sparam

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| s11_worst_db | -11.85 | -12.43 | -11.36 | -11.38 | -12.33 | -12.35 |
| s11_worst_ghz | 2.65 | 2.25 | 2.65 | 2.65 | 2.65 | 2.65 |
| lna_cin_ff | 495.7 | 487.6 | 499.2 | 503 | 491.2 | 492.4 |
| zin_real_ohm | 86.85 | 86.44 | 84.32 | 87.62 | 88.03 | 89.2 |
| zin_imag_ohm | 5.77 | 1.42 | 7.582 | 9.578 | 3.33 | 4.019 |
| lna_gain_db | 15.96 | 15.88 | 14.18 | 15.82 | 15.4 | 16.1 |

### noise

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| nf_lna_db | 2.339 | 3.008 | 2.376 | 1.852 | 2.903 | 2.708 |
| input_noise_nv | 1.069 | 1.265 | 1.08 | 0.923 | 1.234 | 1.177 |

### headroom

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| lna_cascode_vds_min_v | 0.5391 | 0.5357 | 0.5989 | 0.5325 | 0.5509 | 0.4425 |
| lna_input_vds_min_v | 0.4686 | 0.3352 | 0.368 | 0.6012 | 0.3156 | 0.374 |
| rf_vds_margin_min_v | 0.189 | 0.1933 | 0.1322 | 0.3186 | 0.1965 | 0.1841 |
| switch_vds_cross_min_v | 0.1803 | 0.22 | 0.1984 | 0.1961 | 0.2607 | 0.1799 |
| switch_gate_max_v | 1.464 | 1.336 | 1.378 | 1.586 | 1.335 | 1.314 |
| bleeder_vsd_min_v | 0.454 | 0.3968 | 0.4613 | 0.4299 | 0.3921 | 0.3403 |
| switch_share | 0.09373 | 0.09256 | 0.1245 | 0.08296 | 0.09293 | 0.07446 |
| vb_rf_v | 1.062 | 0.9932 | 1.026 | 1.022 | 0.9946 | 0.9455 |
| vb_sf_v | 0.9817 | 0.9575 | 0.9474 | 0.9071 | 0.9301 | 0.8893 |
| vb_lo_v | 1.105 | 0.9705 | 1.014 | 1.232 | 0.9694 | 0.9585 |
| vb_lna_v | 0.4828 | 0.4885 | 0.5441 | 0.4654 | 0.5067 | 0.405 |
| vb_bleed_v | 0.439 | 0.3755 | 0.3338 | 0.5862 | 0.3743 | 0.4235 |
| rf_feed_v | 0.1383 | 0.08684 | 0.05409 | 0.2985 | 0.08539 | 0.1345 |
| sf_feed_v | 0.2183 | 0.1225 | 0.1326 | 0.4129 | 0.1499 | 0.1907 |
| replica_feed_min_v | 0.1383 | 0.08684 | 0.05409 | 0.2985 | 0.08539 | 0.1345 |
| follower_out_min_v | 0.4059 | 0.3635 | 0.3225 | 0.3667 | 0.3195 | 0.3769 |
| follower_out_max_v | 0.4059 | 0.3636 | 0.3226 | 0.3667 | 0.3195 | 0.3769 |

### plateau

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| vb_rf_v | 1.062 | 0.9932 | 1.026 | 1.022 | 0.9946 | 0.9455 |
| id_ma | 4.729 | 2.959 | 3.387 | 5.161 | 2.972 | 3.932 |
| gm_ms | 12.95 | 9.048 | 12.57 | 15.4 | 9.056 | 10.61 |
| gm_over_id | 2.739 | 3.058 | 3.712 | 2.984 | 3.047 | 2.699 |
| gm_of_peak | 0.9891 | 0.9536 | 0.9182 | 0.9833 | 0.9545 | 0.9902 |
| vgs_peak_v | 1.135 | 1.165 | 1.23 | 1.1 | 1.165 | 1.015 |
| dgm_norm | 0.3091 | 0.6207 | 1.011 | 0.4594 | 0.6134 | 0.3038 |
| d2gm_norm | -4.707 | -4.691 | 2.84 | -8.172 | -4.667 | -5.008 |

### startup

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_hot_rbcs |
| --- | --- | --- | --- | --- | --- | --- |
| idd_fast_ma | 17.25 | 12.83 | 10.81 | 19.09 | 14.21 | 18.51 |
| idd_slow_ma | 17.25 | 12.83 | 10.81 | 19.09 | 14.21 | 18.51 |
| idd_ma | 17.25 | 12.83 | 10.81 | 19.09 | 14.21 | 18.51 |
| settle_fast_us | 0.03012 | 0.2391 | 0.1146 | 0.08795 | 0.2009 | 0.03862 |
| settle_slow_us | 3.861 | 4.045 | 4.292 | 2.953 | 4.015 | 3.843 |
| settle_us | 3.861 | 4.045 | 4.292 | 2.953 | 4.015 | 3.843 |

## Plateau of the RF device

![gm of the degenerated RF device against Vgs at four corners, vb_rf marked](plateau.png)

doc/plateau.png is drawn by doc/plots.py (`make plots`) from fresh plateau runs of the schematic.

## Layout

The drawn LNA and mixer cores, their matching, strap currents and extracted capacitance are in
doc/layout.md.
