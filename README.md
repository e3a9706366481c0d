# anise-downmix

anise-downmix is a 2.45 GHz receive front end for the 2.4 GHz ISM radio of an industrial sensor-node chip, in IHP SG13G2 with 1.2 V sg13_lv devices. It takes a differential RF signal at 2.46 GHz from a 100 ohm source, mixes it with a 2.45 GHz LO and delivers a differential 10 MHz IF into 1 pF in parallel with 10 kohm a side. Its four blocks are an inductively degenerated cascode LNA, a double-balanced active mixer whose RF pair is biased near the peak of its transconductance, a beta-multiplier bias generator with start-up, and a source-follower IF buffer. It runs from 1.08 to 1.32 V over -40 to 125 C, untrimmed.

```
 rf_p --Lg--+                         lo_p  lo_n
 rf_n --Lg--+                           |     |
            v                           v     v
        +--------+ lna_p/n  +--------------------+ mix_p/n +--------+
        |  lna   |--------->|       mixer        |-------->| ifbuf  |--> if_p, if_n
        +--------+          +--------------------+         +--------+   (1 pF || 10 kohm)
          |    |              |      |    |                  |   |
         Ls  vb_lna,vb_cas  Lm  vb_rf vb_lo vb_bleed      vb_sf vb_sink
                               \____________|________________/
                                      +---------+
                                      |  bias   |  beta multiplier, start-up, reference, replicas
                                      +---------+
```

## Results

Figures from the whole run `signoff run signoff/anise.toml` that `.ci/run` made on a clean clone of commit c60cdf6. The LNA and mixer cores are drawn and extracted with capacitance only; the bias cell and IF buffer are schematic netlists from xschem (junction areas computed by the kit's sg13_lv models, estimated wire loads as cparasitic); coils have Q = 10. signoff labels every row "on the schematic" because two of the four cells are not drawn. iip3 comes from the Verilog-A model, fitted at each corner to the same circuit, and model_agreement compares the model's conversion gain with the transistors'. nf_dsb is an estimate from .noise (see the datasheet). Worst is the worst of the five corners tt, ss_cold, ff_cold and the crossings ss_hot_rbcs and ff_hot_rbcs (slow or fast transistors with bcs passives, 1.08 V, 125 C); ss_hot and the other crossings are recorded runs. supply_rejection takes 8 mismatch samples at each of its four corners, and the rows named *_mismatch 8 at each of theirs. Rows from conv_gain_tt to nf_dsb are the specification's; the rest are the project's own. Every missed row is on the pending list with its reason: vb_rf still follows the supply and carries its ripple (vb_rf_slope, vb_rf_ripple, rf_gate_ripple, replica_feed; design review F6), and the RF and switch margins over mismatch, now read over the supply's ripple period, fall just short at one sample each. The iip3 row holds by 0.12 dB at ff_cold, where a tenfold tighter solver tolerance moves it by 0.055 dB; at the hot corners it moves by up to 0.34 dB (model_fit_tolerance).

<!-- results: written by scripts/datasheet.py from the last whole signoff run -->
| row | limit | worst | where | status |
| --- | --- | --- | --- | --- |
| conv_gain_tt | at least 18 dB | 23.186 dB | tt | met on the schematic |
| conv_gain | at least 18 dB | 20.234 dB | ff_hot_rbcs | met on the schematic |
| s11 | at most -7 dB | -11.356 dB | ss_cold | met on the schematic |
| nf_lna | at most 5 dB | 2.9029 dB | ss_hot_rbcs | met on the schematic |
| supply_rejection | at least 30 dB | 32.695 dB | ss_cold sample 2 | met on the schematic |
| power | at most 24 mW | 20.985 mW | tt | met on the schematic |
| startup_current | at least 5 mA | 10.814 mA | ss_cold | met on the schematic |
| startup_time | at most 10 us | 4.2922 us | ss_cold | met on the schematic |
| iip3 | at least -18 dBm | -17.878 dBm | ff_cold | met on the schematic |
| model_agreement | at most 1 dB | 0.17325 dB | ss_cold | met on the schematic |
| nf_dsb | at most 9 dB | 6.5496 dB | ss_hot_rbcs | met on the schematic (stretch) |
| rf_vds_margin | at least 0.1 V | 0.12261 V | ss_cold | met on the schematic |
| switch_vds | at least 0.15 V | 0.17159 V | ff_hot_rbcs | met on the schematic |
| bleeder_vsd | at least 0.25 V | 0.33139 V | ff_hot_rbcs | met on the schematic |
| switch_share | at most 0.25 | 0.12658 | ss_cold | met on the schematic |
| lna_cascode_vds | at least 0.3 V | 0.44189 V | ff_hot_rbcs | met on the schematic |
| lna_input_vds | at least 0.25 V | 0.30084 V | ss_hot_rbcs | met on the schematic |
| follower_low | at least 0.3 V | 0.32239 V | ss_hot_rbcs | met on the schematic |
| follower_high | at most 0.45 V | 0.41552 V | tt | met on the schematic |
| replica_feed | at least 0.1 V | 0.047113 V | ss_cold | missed on the schematic |
| vb_rf_ripple | at most 1 mV | 14.169 mV | ss_hot_rbcs | missed on the schematic |
| rf_gate_ripple | at most 6 mV | 13.421 mV | ss_hot_rbcs | missed on the schematic |
| vb_rf_slope | at most 0.05 V/V | 0.79308 V/V | ss_hot_rbcs | missed on the schematic |
| rf_vds_margin_mismatch | at least 0.1 V | 0.094762 V | ss_cold sample 2 | missed on the schematic |
| switch_vds_mismatch | at least 0.15 V | 0.14618 V | tt sample 2 | missed on the schematic |
| follower_low_mismatch | at least 0.3 V | 0.31435 V | ss_hot_rbcs sample 5 | met on the schematic |
| switch_gate_stress | at most 1.65 V | 1.6008 V | ff_cold | met on the schematic |
| conv_gain_mismatch | at least 18 dB | 19.994 dB | ss_hot_rbcs sample 4 | met on the schematic |
| plateau_gm | at least 0.9 | 0.91811 | ss_cold | met on the schematic |
| plateau_slope | -0.5 to 1.1 /V | 0.99002 /V | ss_cold | met on the schematic |
| plateau_slope_tracking | -0.5 to 0.5 /V | 0.44102 /V | ff_cold | met on the schematic |
<!-- end of results -->

The plateau rows are read on a copy of the RF device whose drain the plateau bench holds at 0.45 V, under the switch common node's level, where its gm curve is flatter than in the circuit (design review F9).

The datasheet (doc/datasheet.md) gives the electrical characteristics over the corners, the model's intercept beside the transistor two-tone record, and the main curves.

## Changes from the reference design

The reference is the design report "Analog front end (LNA and mixer) for a wireless receiver". This design keeps its architecture (inductively degenerated cascode LNA into an inductively degenerated double-balanced active mixer with its RF pair biased toward the gm plateau) and changes the rest:

- **1.2 V headroom.** The sg13_lv devices run from 1.08 to 1.32 V, so every stack fits 1.08 V at the slow corners: the LNA's cascode gate sits 0.15 V under vdd (rppd drop) so that M1 and the cascode share what the 90 ohm load leaves; the mixer has no tail device (the RF sources return to ground through Lm), its switch common node hangs from vb_lo, which sits about 95 mV under vdd, and the switches are 40 um wide for a low Vgs; the IF followers are AC-coupled so their gates sit at vb_sf whatever the mixer's output level. The psrr bench measures each stack's margins over whole LO periods at every corner, across one period of its supply ripple.
- **cap_cmim in place of MOS capacitors.** The reference used four PMOS capacitors of about 400 pF each (its section 1, specifications table). Here every coupling, DC-block and decoupling capacitor is the kit's MIM capacitor, which is linear and has no gate leakage or bias dependence, and the largest is 5 pF.
- **Self-biased generator in place of a fixed LO rail.** The reference attaches its LO node to a 1 V supply (its section 4.3.1, designing the double-balanced mixer). Here a weak-inversion beta multiplier (current n*Vt*ln(8)/R) with a start-up device sets every line. vb_rf comes from I*R2 + (1 + RA/RB)*Vgs of an RF-type device, which depends on resistor ratios only. vb_rf sits under the gm peak at every corner, the crossings ss_hot_rbcs and ff_hot_rbcs among them, on the rising side of the RF device's gm curve at the common node's level (design review F9). Its PMOS feed works near triode, so vb_rf still follows vdd (0.17 to 0.79 V/V, biascell bench); a loop that holds it is open (design review F6), because the level that keeps the intercept at ff_cold leaves the 1.08 V corners no room for a driver.
- **Resistive LNA load.** A 90 ohm rppd load instead of the reference's spiral-inductor loads, which gave 32.9 dB of peak gain and an IIP3 of -28 dBm (its section 1, specifications table): the match fixes the LNA's transconductance, so a tuned load gives more gain than the mixer's linearity can take. The resistive load gives about 16 dB, flat over band and corners, with no coil.
- **Bleeders.** PMOS bleeders supply most of each RF device's current at the switch common node, so the mixer gain comes from I_RF * R_L with 770 ohm loads and only about 0.45 mA a pair in the switches. A bleeder replica and an RF copy share one drain node held at the common node's level, and their width ratio sets the bleeders at about 90.6% of the RF current, so the switch current follows the RF current at every corner and with it the mixer's intercept.
- **AC-coupled followers.** The IF buffer is a pair of NMOS followers in isolated p-wells (body tied to source), coupled through 5 pF and 10 kohm, whose gates sit at vb_sf from a follower replica over rhigh; each output rests at vb_sf less a follower's Vgs, 0.32 to 0.42 V over the corners (follower_low and follower_high above), with a 0.6 mA sink under it.

## Building and checking

Tools the project needs: ngspice 45, OpenVAF for the Verilog-A model, xschem with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and KLayout (with its Python module) for the drawn cores, Python 3 with numpy, pytest and the klayout module (matplotlib for the plots, ImageMagick with the DejaVu fonts for the schematic pictures), GNU make, and **signoff**, the sign-off command installed on this machine (`signoff help`). signoff judges what the project built against the locked limits; its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

- `make` netlists the four leaf cells from their xschem schematics (`xschem/*.sch`, the cells' only source) with `xschem/netlist.sh`, which refuses a netlist with an unnamed net or a port order unlike the symbol's, draws the LNA and mixer cores, and runs the chain at the typical corner alone (no mismatch samples) with the cores extracted, printing its figures.
- `make model` compiles the Verilog-A model (`model/frontend.va`) with OpenVAF into `build/model/`. The model bench (`benches/model.py`, a command bench in `signoff/anise.toml`) fits it to the blocks at each corner and runs it against the transistors.
- `make layout` draws the LNA and mixer cores with Magic (`layout/lna.tcl`, `layout/mixer.tcl`) into `build/layout/`; `doc/layout.md` describes them.
- `make twotone` runs the chain's two-tone test (tones at 2.460 and 2.461 GHz, -50 and -44 dBm a tone) at every corner and at ss_hot with the cores extracted and prints its table; `make crossings` runs each block's shortest bench at the crossings that CI does not run, ss_hot among them; `make rfpair` sweeps the RF device's own intercept against its gate bias at every corner; `make tolerance` runs the model bench at every corner and at ss_hot at its decks' own solver tolerances and tenfold tighter, and fails if the intercept moves by more than 0.1 dB. They are kept out of CI, and their results are in `doc/recorded_runs.md`.
- `make check` runs the tests (`python3 -m pytest tests`), the rule script below, and `signoff run` on every configuration in `signoff/` (the whole front end, and the LNA and mixer cores alone), printing each run's wall time, then prints `signoff/pending`.
- `make rules` measures LU.b and the wide-metal spacing rules (M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, TM2.bR) on the drawn LNA and mixer (build/layout/lna.gds and build/layout/mixer.gds) with our own script, `layout/rules.py`, which prints every violation with its place in um and exits non-zero on a violation or on a file it cannot read. This is the specification's own measurement of two rules, separate from the kit's DRC that signoff runs.
- `make figures` redraws the datasheet's pictures: the schematics (`xschem/render.py`), the drawn cores (`layout/render.py`) and, through `make plots`, the curves (`scripts/plots.py`, from the last whole run and the two-tone record). `make datasheet` (`scripts/datasheet.py`) rewrites the generated tables of `doc/datasheet.md` and the table above from the same runs.
- Each deck in `benches/` carries the kit's typical-corner `.lib` lines, `.param vdd=1.2` and the cell netlists, so it runs by hand from a folder that holds the kit's `.spiceinit` (`PDK=ihp-sg13g2 ngspice -b ../benches/plateau.sp`), at ngspice's default 27 C. signoff puts its own corner's libraries, supply and temperature in place and drops the deck's copies of the cells it supplies. A deck carries no `.temp`, because signoff refuses a deck that sets its own temperature. At ff_cold a plain .op of the whole front end can converge to a non-physical solution; the datasheet's operating conditions say how to reach the physical one.

`.ci/run` installs what these use and calls `make check`.

The rule script reads the top cell of each file, flattened, on a 1 nm grid, with the layer numbers of the kit's DRC deck. For LU.b an N+ area is Activ outside pSD, nSD_block, NWell and PWell_block, and a substrate tie is p+ Activ (Activ and pSD) outside NWell and PWell_block that holds a contact. Every point of an N+ area must lie within 20 um of a tie, measured as a straight-line distance, so a large N+ area is flagged only on the part beyond. As in the kit's deck, an isolated p-well counts as substrate, so N+ inside one is measured against the nearest tie anywhere. For the spacing rules a line is wide where it is wider than the bound in both directions (0.3 um on Metal1, 0.39 um on Metal2 to Metal5, 10 um for the 0.6 um rule, 5 um on TopMetal2), and any shape of the same layer that faces it over a run longer than the run bound must keep the wider space. TopMetal2 under IND is never the wide line, because the kit's TM2.bR leaves coil turns out.

## Open items

`signoff/pending` lists every row not met, with its figure and reason, and every part of the specification not built yet. `doc/design_review.rst` holds the review table, `doc/failures.md` the design failures met so far, each with its cause and fix, and `doc/recorded_runs.md` the runs made once outside CI.

## Layout of the project

| folder | holds |
| --- | --- |
| xschem/ | the leaf cells' schematics and symbols, the netlisting and rendering scripts |
| spice/ | frontend and coil subcircuits |
| benches/ | ngspice decks, their Python post scripts, the model bench with its decks (benches/model/) and the two-tone table script |
| model/ | the Verilog-A model of the chain |
| layout/ | Magic scripts of the drawn cores, their shared helpers, the rppd mend, the renderer and our own rule script |
| anise/ | Python measurement code (numpy), tested under tests/ |
| signoff/ | the configurations (the whole front end, the LNA and mixer cores), the copied locked limits, the pending list, and in records/ the configurations of the runs made outside CI |
| tests/ | unit tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| scripts/ | generators of the datasheet's tables and plots |
| doc/ | datasheet, review table, design failure notes, recorded runs, and the pictures |
