# Design failure notes

Each note gives what failed, why, and what was changed. Figures are from scratch runs of the schematic at tt (1.2 V, 27 C) unless the note says otherwise.

## The RF pair's plateau sits near 1.1 V, not 0.8 V

The plan put vb_rf near 0.8 V with gm/I near 5.5 /V. A DC sweep of one sg13_lv_nmos device (L = 0.13 um, Vds = 0.45 V) shows that gm keeps rising up to about 1.1 V at tt and 1.2 V at ss_cold, and that gm/I on the plateau is only about 3 /V. At 0.8 V the device sits where dgm/dVgs is largest, which is the opposite of what the mixer needs. We now bias the pair at about 1.0 V, where gm is 95 to 98% of its peak, and accept the larger Vdsat (0.41 V at 1.0 V) that comes with it. The plateau bench prints gm over its peak at vb_rf at every corner.

## The first bleeder could not carry its share

The first mixer used 24 um / 0.26 um PMOS bleeders for about 1.85 mA. With vb_bleed at 0.35 V they carried only 0.78 mA, so the switches took the rest and the common node fell to 0.27 V, which put the RF pair in triode. The bleeders are now 128 um / 0.2 um, for 3.9 mA at a Vsg near 0.8 V.

## Mixer gain of 4 dB with a 10 um RF pair

A 10 um pair at 2.1 mA gave a degenerated Gm near 4 mS and a mixer gain of 4.0 dB, for a chain gain of 17.95 dB at tt. The RF pair is now 20 um at about 4.4 mA each, and the switch current was cut to about 0.5 mA a pair so that a 600 ohm load still drops only 0.3 V. The mixer now gives 8.2 dB and the chain 22.0 dB at tt with ideal bias lines.

## RF pair in triode at the LO crossings

With 10 um switches and vb_lo at 1.05 V, the common node dropped to 0.37 V at each LO crossing, 0.03 V below the RF device's Vdsat. Wider switches (20 um) lower their Vgs, and vb_lo was raised toward vdd, which brought the least margin to 0.14 V at tt. The headroom bench measures it at every corner.

## Sinks too weak at 10 um / 0.5 um

The follower sinks carried 0.29 mA with 0.58 V on their gates. They are now 20 um / 0.3 um.

## An RF replica fed by the constant-gm current cannot stay on the plateau at 1.08 V

A DC sweep of the 20 um RF device (Vds 0.45 V) at each corner gives the current where gm first reaches 90% of its peak: 3.4 mA at tt, 2.6 mA at ss_hot, 3.5 mA at ss_cold and 4.0 mA at ff_cold, at 0.91, 0.905, 0.985 and 0.90 V. At 1.08 V a replica fed from vdd with 0.1 V across its feed can reach only 0.98 V, so at ss_hot the replica may carry at most 3.3 mA (scaled), while tt needs 3.4 mA. A current that rises with temperature (constant gm in strong or weak inversion) therefore fails one end, and a current of Vgs/R rises at ss with low resistors and cannot be stacked in 1.08 V at ss_cold. Attempts, each simulated on the bias cell alone at seven corners:

1. RF-type diode at a weak-inversion beta multiplier's current with a resistor in series: vb_rf rose from 0.77 V at tt to 0.82 V at ss_hot; far below the plateau and with the wrong tempco.
2. The same with a resistor divider across the diode (a Vgs multiplier) and 25 uA: the divider took the whole feed at ss_cold, so the diode stopped setting the level.
3. Twice the feed (50 uA), a 40 um RF-type diode, divider 75/85 and 15.9 um of rppd in series: vb_rf = I*R2 + (1 + RA/RB)*Vgs, resistor ratios only. This is the design: 0.958 V at tt, 0.948 V at ss_hot, 0.995 V at ss_cold, 0.909 V at ff_cold, 0.954 V with bcs resistors at ss_hot (headroom runs). gm sits at 92 to 95% of its peak at every corner, but at ss_cold the feed is left 0.085 V, under the 0.1 V row: there the plateau needs 0.985 V and the supply allows 0.98 V, so one of the two rows has to give by a few millivolts. The replica_feed row stays on the pending list with this figure.

A fourth try lowered the Vgs multiplier (RA 50 to 60 um instead of 75 um) and raised the PTAT part, which narrows the spread between ss_cold and ff_cold from 0.086 V to about 0.08 V (bias cell alone, transient from 0 V). It does not open the window: with ss_cold at 0.965 V (feed 0.115 V) ff_cold fell to 0.885 V, below its plateau, so the design keeps the first set.

## The beta multiplier started without its start-up device

With the start-up device's gate tied to its source, the supply ramp still started the bias loop at tt: the PMOS gate line was pulled toward ground by the NMOS drain junction and the mirror outputs' gate-drain capacitance, and in weak inversion the loop's gain at low current is the width ratio, 8. The PMOS gate line now has 4 pF of cap_cmim to vdd and the NMOS gate line 2 pF to vss, which also keeps supply ripple off the mirrors. At tt the loop still starts on leakage within the ramp; at ss_cold, with far less leakage, it does not, and the startup bench there reports the fault.

## The bias cell's operating point alone was wrong

An .op of the bias cell by itself converged to a state with the follower replica's source at -5 V. A transient from 0 V with a supply ramp gives the right state, and the benches of the whole front end converge to the same state as that transient (checked at tt against the first sample of the headroom run). Bias figures are taken from transients.

## The RF pair had no margin at the slow corners (fixed)

The headroom run at 1.08 V gave the least RF-pair Vds - Vdsat over an LO period as 0.028 V at ss_hot and 0.018 V at ss_cold, against 0.1 V. The common node is vb_lo less the switch Vgs, and the switches carry more than the planned 0.45 mA a pair at the slow corners (about 0.8 mA at ss_cold), because the bleeders' Vsd (0.6 V) is lower than their replica diode's (0.78 V) and the short PMOS loses about 15% of its current to channel-length modulation. Attempts:

1. 20 um switches, vb_lo 0.12 V under vdd at tt: 0.028 V (ss_hot) and 0.018 V (ss_cold).
2. 40 um switches and vb_lo 55 mV under vdd at tt: 0.055 V at ss_cold; the switch Vds at the crossing fell to 0.16 V (row 0.15 V).
3. The switch-current reference cut to 3/8 of a unit: 0.059 V at ss_cold, because the bleeder deficit, not the reference, sets the switch current there.

The diagnosis came from operating points of the whole front end at ss_cold, ff_cold and tt: the error was spread over the mirror chain that carried the copy's current to the bleeder diode (a PMOS 4:1 mirror losing or gaining 5 to 13% to channel-length modulation as vdd moved, an NMOS mirror near triode at 0.29 V), and over the bleeder diode's higher Vsd. Two more steps fixed it:

4. A 2.5 kohm drop between the bleeder replica's drain and gate (its Vsd then matches the bleeders'), and a wider NMOS mirror: 0.106 V at ss_cold, but the switches then carried nothing at ff_cold (share 0.03), and a second drop resistor in the PMOS mirror broke ss_cold again (0.060 V).
5. The mirror chain is gone. The RF copy and the bleeder replica now share one drain node, bd, which a resistor and a unit current hold about where the common node sits, and a PMOS mirror injects the level-shift current plus the switch current over 8.65 into bd. Headroom runs: least RF margin 0.244 V (tt), 0.144 V (ss_hot), 0.116 V (ss_cold), 0.403 V (ff_cold) and 0.122 V (ss_hot_rbcs); switch share 0.11 to 0.20 at every corner.

## The LO start moves the mixer's output level

When the LO starts, the mixer outputs drop by about 0.12 V in common mode (ff_cold), because the switch current is the small difference of the RF and bleeder currents and both move a little with the common node. Through the 5 pF coupling this pulled vb_sf down by 70 mV, and the follower levels read 0.25 to 0.29 V in a window 20 to 40 ns after the LO start. The headroom bench now reads its figures from 260 to 300 ns, after five time constants of the coupling, as psrr does.

## Conversion gain lost at the switch common node

The first cut gave 18.48 dB at ss_hot_rbcs and 18.42 dB at ff_hot_rbcs, and the review asked for 19.5 dB on the schematic. Operating points at tt showed where the RF current goes at the common node: the switches offer 4.7 mS, while the RF pair's output conductance (1.2 mS), the bleeder's (1.0 mS) and the node's capacitance (about 2.8 mS at 2.46 GHz) take the rest. At a fixed load drop the gain goes as the load drop over the switches' nVt, divided by the node's total admittance, so it rises as the switch current falls and as those conductances shrink. Raising vb_rf at ff_hot_rbcs first cost 0.7 dB because the bleeder there sits at the edge of saturation. The changes, each simulated at six corners on the schematic: loads from 580 to 770 ohm, the switch current cut, the RF coupling from 0.5 to 1.5 pF (0.8 dB lost to the gate became 0.3 dB), bleeders from 128 to 192 um for a lower Vov, vb_lo lowered so the switches stay saturated, and longer, wider IF sinks (60 um, 0.5 um), whose Vds of 0.3 V had put them at the edge of triode. The weakest corner, ff_hot_rbcs, went from 18.42 to about 19.9 dB on the schematic.

## The first gain fix cost the intercept

With the switch current set as a PTAT current (four units of the beta multiplier through 1/4 replicas) the chain's two-tone intercept fell from -15.2 to -17.6 dBm at tt and reached -18.6 dBm at ff_cold, below the specification's -18 dBm (a scratch run at tt, then `make twotone` with the LNA extracted and the mixer schematic; 1 MHz spacing, window from 450 ns). The common node's impedance rises as the switch current falls, and the share of the RF current that reaches the switches then depends on the signal. At ff_cold the PTAT current is smallest while the RF current is largest, so the switches carried only 7% of it. A scratch run with 36% more switch current gave 2 dB more intercept for 0.3 dB less gain. The switch current now comes from the replicas' width ratio: the bleeder replica is 53 um against the bleeders' 192 um, the RF copy a quarter of an RF device, so the switches take about 9.4% of the RF current at every corner (7.4 to 12.5% in the headroom runs of the whole run, 7.0 to 14.0% over the mismatch samples). The two-tone intercept at ff_cold went from -18.6 dBm to -17.2 dBm with both cores extracted (recorded runs).

## The drawn LNA moved the input match

With the LNA core drawn and extracted, S11 fell to -7.65 dB at ss_cold and the chain to 17.28 dB at ss_hot_rbcs. Each gate gained about 70 fF: 33 fF from the DC block's Metal5 bottom plate to the substrate, about 12 fF of route, and the rest from the kit's finger-by-finger simulation of the input devices. The gate coils went from 9.75 to 8.7 nH, which put the worst S11 of the extracted LNA back at -11.3 dB (tt, ss_cold and ff_cold).

## The headroom bench could not read the drawn mixer

The bench read Vdsat and drain currents from the mixer's devices by name. Extraction splits and renames them, so every headroom row came back without a vector. The bench now drives copies of one RF device and one bleeder a side from the circuit's own nodes through controlled sources, takes Vdsat from the RF copy, and takes the RF current from the degeneration coils and the bleeder current from its copy.

## Switch Vds over mismatch

Eight mismatch samples at tt gave a least switch Vds of 0.132 to 0.158 V against 0.15 V, with the nominal at 0.155 V, because the switch current is a small difference of two replica currents and moves the load drop. vb_lo now sits about 95 mV under vdd at tt (2.6 kohm instead of 2.1 kohm) and the switch share fell from 10% to 9.4%, which gave 0.155 to 0.184 V over the same samples while the least RF margin over corners stays at 0.13 V (ss_cold).

## Metal3 too close to wide Metal3 in the mixer

Our rule script found eleven places in the mixer where Metal3 ran 0.22 or 0.23 um beside Metal3 wider than 0.39 um over more than 1 um, against the 0.24 um that the specification states. The kit's DRC deck passed the cell. The vdd plate over the bleeders and the switches' source straps were moved back to 0.26 and 0.25 um.

## Supply rejection lost in the drawn mixer

With the mixer drawn, supply_rejection fell to 31.3 dB at ss_cold (sample 2), 1.3 dB over the specification's 30 dB. Scratch runs of the psrr deck at ss_cold without mismatch gave an IF ripple of 0.000 mV with the schematic mixer, 0.37 mV with the extracted one, 0.000 mV with the extracted devices but no wiring capacitance, and 0.16 mV with the capacitance of the LO gate nets (or of the RF gate nets) left out. The p and n gate routes leave on different metals where they cross, so the LO leaks unequally into the RF path and its offset follows the supply. More decoupling on vb_rf did not help: in the extracted run of ss_cold sample 2, 10 and 20 pF lowered the ripple on the RF gates from 13 to 5.7 and 4.0 mV while the IF ripple rose from 0.54 to 0.78 and 0.83 mV. A 50 kohm low-pass ahead of vb_rf (a scratch run of the schematic) left the gates at 10.6 mV, because the LNA's ripple reaches vb_rf through the coupling capacitors and gate resistors. The mend is gate routes that change layer at their crossing so both sides see the same metal; it is not made yet, and the row holds.

## Gain compression read the mixer's intercept low

The first model fits took the third-order term from the fall of one tone's gain with level. On the schematic at tt that put the mixer's intercept at 0.39 to 0.46 V at its pins, while a two-tone run with 1 MHz spacing and a window from 450 ns gave 0.48 V, and the LNA read 1.6 dB low against the pins. At small levels the fall is buried in the settling of the coupling, and at larger ones the 5th-order term takes over. The fits now take the third-order products of two tones themselves, and the LNA is referred to the source through its input resistance.

## The IF coupling leaked into the mixer's products

With tones 5 MHz apart the products at the mixer's output grew twice with level instead of eight times at 4.5 and 9 mV: the 5 pF and 10 kohm coupling of the IF buffer starts from rest, and its decay (53 ns) lands in every low bin. Waiting 450 ns would have cost 1.3 us of extracted simulation a level. The fit now carries a term linear in the tone amplitude, and the tones sit at 2.48 and 2.49 GHz, so the products fall at 20 and 50 MHz where less of the decay reaches. On the schematic at tt two levels gave 0.481 and 0.484 V, against 0.484 V from the long run.

## The drawn mixer's products held a spur from the LO's start-up

On the extracted mixer at tt the two products disagreed by 13 dB. The product at 20 MHz carried about 11 uV that did not change with level or with the sign of the tones: the unequal gate routes of the drawn mixer turn the LO's start-up into a differential step, which decays through the IF coupling. One level is now inverted, and the fit takes a constant as well, which brought the two products to within 0.1% of each other at 0.50 V (scratch run with four levels). Three levels fix the constant, linear and cubic terms exactly.

## Device currents froze in the model's loops

The mixer fit first read the bleeder copies' current from `@n.xpbp.nsg13_lv_pmos[ids]`. Inside a `foreach` with `alterparam` and `reset` that vector kept one value through the whole transient (4.84 mA, where a series source read 4.70 mA), so the switch current came out as 0.33 mA instead of 0.49 mA. The copies now carry 0 V sources, and the bench reads their currents.

## The planted fault stopped the model bench

With the vb_rf generator's device ten times too wide, the switch current falls to 0.2 to 0.3 mA and the cutoff at the mixer's pins to about 38 mV at ff_cold and ff_hot_rbcs. The mixer's fit at 6 and 12 mV a tone then reached 24 mV at the two tones' peak, more than half the cutoff, so the bench stopped at those corners, and signoff counts a run that gives no value as an error, not as the fault's catch. The fit levels are now 4 and 8 mV, which keep the peak under half the cutoff with the fault in. On the extracted mixer they give the same intercept as 6 and 12 mV within 0.1% at tt and 0.6% at ff_cold.
