# anise-downmix datasheet

anise-downmix is the 2.45 GHz receive front end of the ISM radio in an industrial sensor-node chip, in IHP SG13G2 with 1.2 V sg13_lv devices. It takes a differential RF signal at 2.46 GHz from a 100 ohm source, mixes it with a 2.45 GHz LO and delivers a differential 10 MHz IF. An inductively degenerated cascode LNA (about 16 dB) drives a double-balanced active mixer whose RF pair sits near the top of its gm curve, so that its third-order term is small. A beta-multiplier bias generator with start-up sets every bias line, and AC-coupled source followers buffer the IF. The gate, source and degeneration coils are outside the drawn core, and there is no trim.

## Pins

| pin | direction | description |
| --- | --- | --- |
| rf_p, rf_n | input | RF, 100 ohm differential, through the off-core gate coils (8.7 nH a side) |
| lo_p, lo_n | input | LO, 2.45 GHz sine of 400 mV peak a side from 50 ohm a side, AC-coupled onto the switch gates inside |
| if_p, if_n | output | IF, drives 1 pF in parallel with 10 kohm a side, resting near 0.3 to 0.4 V |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and the coil returns |

The coils are lumped models with a Q of 10 at 2.45 GHz: 8.7 nH at each RF pin, 0.5 nH from each LNA source and 1.5 nH from each mixer source to vss.

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| RF frequency (match) | 2.25 | 2.46 | 2.65 | GHz |
| LO frequency | | 2.45 | | GHz |
| LO amplitude, a side, from 50 ohm | | 400 | | mV peak |
| IF frequency | | 10 | | MHz |

At the fast cold corner a plain .op of the whole front end can converge to a non-physical solution of the kit's models, with vb_sf and the follower replica's source near -5 V and the supply current reversed, and every .ac or .noise figure taken from that point is wrong. Take the operating point from a supply ramp from 0 V, or set a .nodeset of vb_sf to its level from such a run.

## Electrical characteristics

Minimum, typical and maximum are taken over the five corners of the sign-off run: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ff_cold (1.32 V, -40 C, bcs passives), and the crossings ss_hot_rbcs and ff_hot_rbcs (slow or fast transistors with bcs passives, 1.08 V, 125 C). ss_hot (slow transistors with wcs passives, 1.08 V, 125 C) runs outside CI with the other crossings (recorded runs). Typical is tt. Supply rejection includes 8 mismatch samples at each of its four corners. Powers are available from the 100 ohm source, and the conversion gain is the differential IF over the differential RF at the input pins.

In the column "from", "extracted core" means the whole front end with the LNA and mixer drawn and extracted (capacitance only) and the bias cell and IF buffer as schematic netlists, "model" the Verilog-A model fitted at each corner to that same circuit, and "estimate" the chain noise estimate described below. The run named "sign-off" is `signoff run signoff/anise.toml` as `.ci/run` made it on a clean clone.

<!-- characteristics: written by scripts/datasheet.py from the last whole signoff run -->
| parameter | row | min | typ | max | unit | limit | from | run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| conversion gain | conv_gain | 20.23 | 23.19 | 24.27 | dB | at least 18 | extracted core | sign-off |
| S11, 2.25 to 2.65 GHz | s11 | -12.35 | -11.85 | -11.36 | dB | at most -7 | extracted core | sign-off |
| LNA noise figure at 2.45 GHz | nf_lna | 1.852 | 2.339 | 2.903 | dB | at most 5 | extracted core | sign-off |
| chain DSB noise figure (estimate) | nf_dsb | 3.685 | 4.814 | 6.55 | dB | at most 9 (stretch) | estimate | sign-off |
| IIP3, tones at 2.460 and 2.461 GHz | iip3 | -17.88 | -15.25 | -15.25 | dBm | at least -18 | model | sign-off |
| model against transistors, gain | model_agreement | 0.06058 | 0.1438 | 0.1733 | dB | at most 1 | model and extracted core | sign-off |
| rejection of 20 mV supply ripple at 10 MHz | supply_rejection | 32.7 | - | 48.74 | dB | at least 30 | extracted core | sign-off |
| supply power | power | - | 20.99 | - | mW | at most 24 | extracted core | sign-off |
| supply current after start-up | startup_current | 10.81 | 17.25 | 19.09 | mA | at least 5 | extracted core | sign-off |
| start-up time | startup_time | 2.953 | 3.861 | 4.292 | us | at most 10 | extracted core | sign-off |
<!-- end of characteristics -->

The intercept row is held to the model, as the specification asks. The model agrees with the extracted transistors on conversion gain within 0.11 dB at every corner (model_agreement).

## Intercept: model and transistors

The model is fitted to the blocks at each corner and then run as a chain with two tones at 2.460 and 2.461 GHz at -50 and -44 dBm a tone, the same levels as the transistor record that `make twotone` keeps (the whole chain, LNA and mixer extracted, 1 us window from 450 ns). The table sets the model's intercept beside the worst of the record's two products at each level. The block columns give each block's intercept referred to the pins, as if matched to 100 ohm, and the cascade of the two referred back to the available power.

<!-- intercepts: written by scripts/datasheet.py from the last whole signoff run and the two-tone record -->
| corner | model IIP3 (dBm) | record at -50 dBm | record at -44 dBm | model less record (dB) | LNA at the pins (dBm) | mixer at the pins (dBm) | cascade (dBm) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -15.25 | -14.64 | -14.49 | -0.61 | -3.8 | -15.5 | -15.23 |
| ss_cold | -15.61 | -14.47 | -14.46 | -1.14 | -5.6 | -15.9 | -15.61 |
| ff_cold | -17.88 | -17.19 | -17.23 | -0.65 | -5.6 | -18.1 | -17.77 |
| ss_hot_rbcs | -15.50 | -14.99 | -15.19 | -0.31 | -2.8 | -15.8 | -15.44 |
| ff_hot_rbcs | -17.50 | -16.87 | -16.93 | -0.57 | 1.3 | -17.8 | -17.32 |
<!-- end of intercepts -->

With every deck at its present tolerance (the LNA and mixer fits at reltol 1e-6, the model's decks at 1e-8), the model lies 0.3 to 1.1 dB under the transistor record, which was made at reltol 1e-4. The review's transistor two-tone at ff_cold read 0.35 to 0.6 dB lower again at reltol 1e-5, so part of the gap is the record's own tolerance; at ss_cold it is largest (1.14 dB). A tenfold tighter tolerance moves the model's intercept by 0.055 dB at ff_cold, where the row binds, and by 0.2 to 0.34 dB at the hot corners, so that item stays on the pending list (model_fit_tolerance, recorded runs). It adds the LNA's and the mixer's third-order products in phase, while in the fits the LNA's product lies 27 to 65 degrees and the mixer's 33 to 38 degrees from opposing its tones (the cosines in the model bench's log of the same run), so the transistors' products partly miss each other. The LNA's product at ff_hot_rbcs lies 87 degrees off, and the bench takes a term that far from either sign as compressive, but the LNA's intercept at the pins lies 19 dB above the mixer's there. The lowest figure is at ff_cold, 0.12 dB inside the limit, where the RF pair's gm curve bends most sharply at vb_rf (d2gm/dVgs2 over gm of -6.1 /V^2 against -4.7 /V^2 at tt, plateau bench of the same run) and the chain's gain is highest.

![Conversion gain and IM3 against input power, model and transistors](twotone.png)

doc/twotone.png is drawn by scripts/plots.py. The picture is still the one drawn from the run of commit aa682b5, with the model's fits at their former tolerance (reltol 1e-4): it was not redrawn for this run, whose model reads 0.3 to 1.1 dB lower (table above), because the sweep at the model decks' present tolerance ran past the 20 min given to it. The lines sweep the model from -60 to -20 dBm a tone with each corner's fitted parameters, and the dots are the transistor record. Above about -35 dBm a tone the two tones' peaks pass the switch current and the gain falls off steeply.

## How the model is fitted

The model bench (`benches/model.py`, one command at each corner) simulates the extracted blocks on their own and fits them:

- The LNA is driven from the 100 ohm source through its coils, with the mixer as its load and the LO at rest, by two tones at 2.46 and 2.48 GHz at -44 and -38 dBm. Its gain, third-order term and input resistance come from the pins, its output pole from its output impedance.
- The mixer is driven at its pins with the LO running and the IF buffer and IF load after it, by two tones at 2.48 and 2.49 GHz at 4 and 8 mV and at 8 mV inverted. Every product is fitted as c0 + c1 x + c3 x^3 over the three levels, so the start-up of the IF coupling and of the LO leaves the cubic alone. The two tones' combined peak stays at least 6 dB under the level where the RF swing reaches the switch current, and the bench stops if it does not.
- The switch current is the coil current less a bleeder copy's current. The RF pair's transconductance comes from its coil currents, and the share of its current that reaches the loads (half to seven tenths) from the conversion gain.

`model/frontend.va` then reads as its equations. The LNA is y = a1 x + a3 x^3 behind its input resistance and in front of its output pole. The mixer's RF current i = gm1 v + gm3 v^3 is limited at the switch current by a knee that stays flat to 0.1% up to half of it, commutated by the LO and delivered into the loads and their pole. The follower is a voltage gain. All parameters are instance parameters. The bench writes their values into parameters.spice in the run folder, and the decks set them on each instance.

Most of the mixer's third-order term comes from the switches, not the RF pair. In a scratch run of the schematic at tt, the RF pair's own current had an intercept above 1 V at the mixer pins, while the mixer as a whole reads about 0.5 V. The RF current is shared between the switches and the common node, and the share follows the switch current, which the signal swings. The model keeps that term with the RF pair's.

## Chain noise figure (estimate)

ngspice has no periodic noise analysis, so the double-sideband noise figure of the whole chain is an estimate (`benches/chainnoise.sp`). One .noise run with the LO at rest refers the noise at the RF pair's drains at both sidebands to the source, and a second takes the noise at the IF output at 10 MHz. A short transient with the LO running gives the conversion gain from the source at each sideband. The source and the RF-side noise fold in from both sidebands, and the IF-side noise is referred to the input through the gain. The estimate errs high, because at rest both switches of a pair conduct and their noise counts in full, and it leaves out the noise folded from the odd LO harmonics (about 0.06 dB at tt, from one scratch run).

## Curves

![gm and own intercept of the degenerated RF device against Vgs at every corner, vb_rf marked](plateau.png)

The plateau bench sweeps a copy of the RF device with its coil against the schematic bias cell (left), and `make rfpair` drives the same device with two tones at every gate bias (right); the dots mark vb_rf. Above about 0.85 V the device's own intercept rises with its gate bias at every corner, with no maximum inside the range, so vb_rf would best sit as high as its driver allows (vdd less 0.1 V). At the 1.08 V corners vb_rf is already above that reach, and at ff_cold it is 2.5 dB short of it (recorded runs).

![S11 against 100 ohm from 2.25 to 2.65 GHz at every corner](s11.png)

Both are drawn by scripts/plots.py from the run folders of the sign-off run (plateau bench on the schematic device copy, sparam bench with the LNA extracted) and from the rfpair record.

## Schematics

The four leaf cells as drawn in xschem (`xschem/*.sch`, rendered by `xschem/render.py`). Each sheet gives the reason for each size beside its device, once for a mirrored pair. The frontend subcircuit (`spice/frontend.spice`) joins them with the off-core coils.

![LNA: cascode halves with their DC blocks and gate bias](schematic_lna.png)

![Mixer: RF pair, bleeders, switching quad and loads](schematic_mixer.png)

![Bias: beta multiplier with start-up and the generators of each bias line](schematic_bias.png)

![IF buffer: AC-coupled followers in isolated p-wells with their sinks](schematic_ifbuf.png)

## Layout

The drawn LNA and mixer cores, their matching, strap currents and extracted capacitance are in doc/layout.md.

![LNA core](layout_lna.png)

![Mixer core](layout_mixer.png)
