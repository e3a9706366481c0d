# Drawn cores

The LNA and mixer cores are drawn by short Magic Tcl scripts (`layout/lna.tcl`, `layout/mixer.tcl`) that place the kit's device generators by hand and wire them with painted boxes, using the helpers in `layout/common.tcl`. `make layout` runs them and mends the rppd resistors, and each core is signed off alone by its own analog configuration. The coils stay outside the cores.

## Mixer core

![mixer core](layout_mixer.png)

The picture is drawn from build/layout/mixer.gds by `layout/render.py`.

The mixer core is 115 by 75 um, and most of that is its six MIM capacitors. The RF coupling capacitors (32 um) sit at the lower corners with their gate resistors beside them, the LO coupling capacitors (26 um) above them, and the output filter capacitors (19 um) at the top. The active devices sit in three rows in the middle, mirrored about the vertical axis, with the p side on the left:

| row | devices | order | between the rows |
| --- | --- | --- | --- |
| bottom | RF pair, two halves of 6 fingers each | dummy P N N P dummy | src buses below, gate lines above |
| middle | bleeders, two halves of 12 fingers each | P N N P | cn on Metal3 below, vdd on Metal3 above |
| top | switching quad, two halves of 4 fingers each | dummy S1 S2 S3 S4 S4 S3 S2 S1 dummy | LO gate buses below, loads above |

Every device is split in halves placed symmetrically about the axis, so the RF pair, the bleeders and each switch pair are common-centroid in x. The bleeder row repeats the RF row's P N N P order, so the large DC current at the common node (RF drain less the switch current, about 4.5 mA a side) flows straight up through short, wide Metal3. cn_n runs directly between the inner halves, and cn_p turns outward under the inner bleeders to reach the outer ones. The RF and switch rows end in shorted dummies (gate, drain and source on Metal2 down to the substrate tie). The bleeder row is one n-well with a tie along its top edge on vdd, and substrate ties run under the RF row and over the switch row, so every N+ area is within 10 um of one. The loads are two single rppd strips, mirrored.

The switch sources reach cn on two Metal4 risers, one in the middle for cn_n and one on each outer side for cn_p, into Metal4 buses that run over the quad's source straps. The drains reach out_p and out_n on two more Metal4 buses over the drain straps. g_p leaves on Metal1 and g_n on Metal2, and lg_p and lg_n likewise, so the crossings of the two sides stay on different layers.

### Current density

The limits are those of the SG13G2 Process Specification, section 2.15 (maximum current densities), which are quoted for 11 years at 105 C. Currents are the values near 125 C (5 mA an RF device, 4.5 mA a bleeder, 0.4 mA a switch), with the cold fast maximum in parentheses. A strip shared by two fingers carries the current of both.

| strip | current | conductor | limit |
| --- | --- | --- | --- |
| RF drain column | 0.83 mA (1.0) | 5 contacts, 3 Via1, 3 Via2 | 1.5, 1.2, 1.2 mA |
| RF drain column, Metal1 between vias | about 0.3 mA | Metal1 0.26 um | 0.36 mA |
| RF source column, foot | 0.83 mA (1.0) | Metal1 0.26 um with Metal2 0.2 um | 0.96 mA |
| RF source bus, each half | 2.5 mA (3.0) | 16 Via1, 16 Via2, Metal3 3.3 um | 6.4, 6.4, 6.6 mA |
| src_p bus | 2.5 mA (3.0) a branch | Metal4 2.0 um, 28 Via3 a half | 4.0, 11 mA |
| RF drain strap, into cn | 2.5 mA (3.0) | Metal3 3.3 um | 6.6 mA |
| cn_p link under the inner bleeders | 2.25 mA (2.75) | Metal3 1.5 um | 3.0 mA |
| bleeder drain or source column | 0.375 mA (0.46) | 7 contacts, 2 Via1, 2 Via2 | 2.1, 0.8, 0.8 mA |
| bleeder column, Metal1 above the vias | about 0.25 mA | Metal1 0.26 um | 0.36 mA |
| switch source or drain column | 0.1 mA | 4 contacts, 1 Via1, 1 Via2 | 1.2, 0.4, 0.4 mA |
| cn bus and risers | 0.8 mA at most | Metal4 0.5 um, 3 or more Via3 | 1.0, 1.2 mA |
| out bus | 0.5 mA | Metal4 0.75 um | 1.5 mA |

The RF source columns carry the whole strip current out at their foot, where Metal1 and Metal2 in parallel allow 0.96 mA. The cold fast maximum of 1.0 mA is just over this, but it occurs at -40 C, where electromigration is far slower than at the rated 105 C.

### Capacitance on the sensitive nets

The bleeders and switches have contacts over only the middle 30% of each strip, with Via1 and Metal2 on the lower half of the drains and the upper half of the sources, so adjacent source and drain columns overlap over a short length only. With full-length contacts, cn_p extracted at 64 fF and cn_n at 59 fF, mostly to vdd through the bleeder columns. Cutting the contacts back adds a little diffusion resistance in series with each bleeder's source, which does not matter in a current source, and every strip stays within the table above.

Wiring capacitance from `signoff extract signoff/mixer.toml mixer` (build/extracted/mixer.spice), summed over every capacitor on the net:

| net | extracted | largest part | estimated gain cost |
| --- | --- | --- | --- |
| cn_p | 37.4 fF | 12.3 fF to vdd (bleeder columns), 6.4 fF to src_p (RF columns) | 0.41 dB |
| cn_n | 33.0 fF | 11.9 fF to vdd, 6.5 fF to src_n | 0.36 dB |
| g_p | 23.6 fF | 15.0 fF to vss | 0.13 dB |
| g_n | 23.5 fF | 14.3 fF to vss | 0.13 dB |
| lg_p | 22.1 fF | 13.2 fF to vss | small |
| lg_n | 20.7 fF | 12.2 fF to vss | small |

The cn cost is 0.011 dB a fF. Most of the capacitance on g and lg to vss is the Metal5 bottom plate of the coupling capacitor over the substrate, which the schematic's pin order puts on the gate side. Against the 1.5 pF coupling capacitor the gate net loses about 1.5% of the RF swing, and the LO loses about 2% of its swing against 1 pF.

### Conversion gain

Figures are chain.conv_gain_db. The first two columns come from `signoff run signoff/mixer.toml` and from `signoff sim signoff/mixer.toml chain --corner C --schematic`, where the LNA, bias and IF buffer are schematic netlists. The whole front end figures come from `signoff sim signoff/anise.toml chain --corner C`, with and without `--schematic`, and the middle one from the same configuration before the mixer's layout key was added.

| corner | mixer extracted | schematic | front end, LNA and mixer extracted | front end, LNA extracted | front end, schematic |
| --- | --- | --- | --- | --- | --- |
| tt | 23.50 dB | 23.83 dB | 22.19 dB | 22.52 dB | 23.83 dB |
| ss_hot | 21.94 dB | 22.38 dB | 20.64 dB | 21.09 dB | 22.38 dB |
| ss_cold | 23.66 dB | 24.08 dB | | | |
| ff_cold | 24.38 dB | 24.61 dB | | | |

The drawn mixer costs 0.33 dB at tt and 0.45 dB at ss_hot, close to the estimate from the cn capacitance alone. The locked row conv_gain (at least 18 dB) holds at every corner with margin. The front end runs were made at tt and ss_hot only.
