# Design failure notes

Each note says what failed, why, and what changed. Figures are from scratch runs of the schematic at tt (1.2 V, 27 C) unless the note says otherwise.

## The RF pair's plateau sits near 1.1 V, not 0.8 V

The plan put vb_rf near 0.8 V. A DC sweep of one sg13_lv_nmos (L = 0.13 um, Vds = 0.45 V) shows gm still rising up to about 1.1 V at tt and 1.2 V at ss_cold, so 0.8 V is where gm moves fastest. The pair is now biased near 1.0 V, at 95 to 98% of its gm peak, and we accept the larger Vdsat that comes with it.

## The first bleeder could not carry its share

The 24 um / 0.26 um bleeders carried 0.78 mA instead of 1.85 mA, so the switches took the rest and the common node fell to 0.27 V, with the RF pair in triode. The bleeders became 128 um / 0.2 um (later 192 um, see below).

## Mixer gain of 4 dB with a 10 um RF pair

A 10 um pair at 2.1 mA gave a Gm near 4 mS and a chain gain of 17.95 dB. The pair is now 20 um at about 4.4 mA a side, with the switch current cut so that the load still drops only 0.3 V.

## RF pair in triode at the LO crossings

With 10 um switches the common node dropped to 0.37 V at each LO crossing, under the RF device's Vdsat. Wider switches lower their Vgs, and vb_lo moved toward vdd.

## Sinks too weak at 10 um / 0.5 um

The follower sinks carried 0.29 mA with 0.58 V on their gates. They were widened, and are now 60 um / 0.5 um.

## An RF replica fed by the constant-gm current cannot stay on the plateau at 1.08 V

At 1.08 V a replica fed from vdd with 0.1 V across its feed can reach only 0.98 V, while the plateau needs 0.985 V at ss_cold, so either the plateau or the feed row has to give. The replica_feed row rests on these attempts (bias cell alone, seven corners):

1. RF-type diode at the beta multiplier's current with a series resistor: vb_rf 0.77 V at tt, 0.82 V at ss_hot, far below the plateau and with the wrong tempco.
2. The same with a Vgs multiplier at 25 uA: the divider took the whole feed at ss_cold.
3. 50 uA feed, 40 um RF-type diode, divider 75/85 and a PTAT resistor (vb_rf = I*R2 + (1 + RA/RB)*Vgs): gm at 92 to 95% of its peak everywhere, feed 0.085 V at ss_cold. This is the design.
4. Smaller Vgs multiplier and more PTAT part: feed 0.115 V at ss_cold, but ff_cold fell to 0.885 V, below its plateau.

F3 later raised vb_rf toward the gm peak for the intercept, and the feed at ss_cold is now 0.054 V in the whole run.

## The beta multiplier started without its start-up device

With the start-up device's gate tied off, the loop still started at tt on junction leakage and gate-drain coupling. The PMOS gate line got 4 pF to vdd and the NMOS line 2 pF to vss, which also keeps supply ripple off the mirrors. At ss_cold the loop then stays off without the start-up device, and the startup bench catches the fault there.

## The bias cell's operating point alone was wrong

An .op of the bias cell alone converged with the follower replica's source at -5 V. Bias figures are taken from transients from 0 V, which reach the same state as the whole front end's benches.

## The RF pair had no margin at the slow corners

The least RF-pair Vds - Vdsat was 0.028 V at ss_hot and 0.018 V at ss_cold, against 0.1 V. The switches carried far more than planned there, because the mirror chain that copied the RF current to the bleeder diode lost 5 to 13% to channel-length modulation and the diode's Vsd differed from the bleeders'. The chain was replaced by an RF copy and a bleeder replica on one drain node (bd), held by a resistor and a unit current near the common node's level; the margin went to 0.116 V at ss_cold.

## The LO start moves the mixer's output level

When the LO starts, the mixer outputs drop about 0.12 V in common mode, and through the 5 pF coupling vb_sf followed for a while. The headroom bench read the follower too early (20 to 40 ns after the start). It now reads from 260 to 300 ns, after five time constants of the coupling, as psrr does.

## Conversion gain lost at the switch common node

The first cut gave 18.42 dB at ff_hot_rbcs, and the review asked for 19.5 dB on the schematic. The RF pair's and bleeders' output conductance and the node's capacitance took much of the RF current away from the switches. Loads went from 580 to 770 ohm, the switch current was cut, the RF coupling went from 0.5 to 1.5 pF, the bleeders from 128 to 192 um, vb_lo was lowered and the IF sinks lengthened, which brought ff_hot_rbcs to about 19.9 dB.

## The first gain fix cost the intercept

A PTAT switch current left the switches only 7% of the RF current at ff_cold, where the intercept fell to -18.6 dBm (make twotone). The switch current now follows from the replicas' width ratio, about 9.4% of the RF current at every corner, and ff_cold went to -17.2 dBm with both cores extracted.

## The drawn LNA moved the input match

Extraction added about 70 fF to each LNA gate (the DC block's bottom plate, route and the finger-level device model), and S11 fell to -7.65 dB at ss_cold. The gate coils went from 9.75 to 8.7 nH, for -11.3 dB worst.

## The headroom bench could not read the drawn mixer

Extraction renames the devices, so the bench's reads of Vdsat and drain current by name came back empty. The bench now drives copies of one RF device and one bleeder a side from the circuit's own nodes.

## Switch Vds over mismatch

Eight mismatch samples at tt gave a least switch Vds of 0.132 to 0.158 V against 0.15 V, because the switch current is a small difference of two replica currents. vb_lo moved to about 95 mV under vdd and the switch share to 9.4%, for 0.155 to 0.184 V.

## Metal3 too close to wide Metal3 in the mixer

Our rule script found eleven places where Metal3 ran 0.22 or 0.23 um beside Metal3 wider than 0.39 um, against the specification's 0.24 um, while the kit's DRC deck passed the cell. The vdd plate and the switches' source straps were moved back.

## Supply rejection lost in the drawn mixer

With the mixer drawn, supply_rejection fell to 31.3 dB at ss_cold (sample 2), against 30 dB (32.7 dB since the redraw of the leaf cells changed the mismatch draws). Scratch runs traced the IF ripple to the LO gate routes, which leave on different metals where the p and n sides cross, so the LO leaks unequally into the RF path. More decoupling on vb_rf did not help. The mend is gate routes that change layer at their crossing; it is not made yet, and the row holds.

## Gain compression read the mixer's intercept low

Model fits that took the third-order term from one tone's gain compression put the mixer's intercept 10 to 20% low, because the settling of the coupling and the fifth-order term hide the small fall. The fits now take the third-order products of two tones.

## The IF coupling leaked into the mixer's products

The IF buffer's coupling starts from rest, and its 53 ns decay landed in the product bins, so products grew twice with level instead of eight times. The fit now carries a term linear in the tone amplitude, and the tones moved to 2.48 and 2.49 GHz so that the products fall at 20 and 50 MHz.

## The drawn mixer's products held a spur from the LO's start-up

On the extracted mixer the two products disagreed by 13 dB, because the unequal gate routes turn the LO's start into a differential step at 20 MHz. One level is now inverted and the fit takes a constant too, which brought the products within 0.1% of each other.

## Device currents froze in the model's loops

Inside a foreach with alterparam and reset, `@n.xpbp.nsg13_lv_pmos[ids]` kept one value through the whole transient, so the switch current read 0.33 mA instead of 0.49 mA. The bleeder copies now carry 0 V sources, and the bench reads those.

## The planted fault stopped the model bench

With the plateau fault in, the mixer's fit levels reached more than half the cutoff at the fast corners, so the bench stopped and gave no value instead of catching the fault. The fit levels are now 4 and 8 mV, which give the same intercept as 6 and 12 mV within 0.6% without the fault.

## The plateau slope carried the solver's noise

After the leaf cells were redrawn (same devices, new order), the plateau bench's slope at ff_cold read 0.420 /V instead of 0.459 /V with an unchanged vb_rf. The DC sweep's drain current carried noise up to 1e-3 of itself at ngspice's default tolerances, which the first and second derivatives of a 5 mV sweep magnify, and the device order changed that noise. The plateau deck now sets reltol 1e-6, abstol 1e-15 and vntol 1e-10, and both netlist orders give 0.441 /V at ff_cold. With it the slope reads 0.99 /V at ss_cold and 0.44 /V worst where it must track (`signoff sim signoff/anise.toml plateau` at each corner).

## The model's mixer fit depends on the solver's tolerance

The same redraw moved the model's intercept at ss_cold from -14.86 to -14.69 dBm, through the mixer's fit (cosine -0.908 to -0.877). Runs of the model bench at ss_cold with the old and the new device order, at three tolerances of the mixer deck:

1. reltol 1e-4 (as used): mixer at the pins -15.22 and -15.03 dBm, chain -14.86 and -14.69 dBm.
2. reltol 1e-4, vntol 1e-9: mixer -15.25 and -15.32 dBm, chain -14.89 and -14.95 dBm, 4.5 min a corner.
3. reltol 1e-5, vntol 1e-9: mixer -15.88 and -16.00 dBm, chain -15.48 and -15.58 dBm, 6.9 min a corner.

The tolerance study that followed (recorded runs, solver tolerance of the model bench) found that the mixer's fit settles at reltol 1e-5 and that the rest of the move came from the model's own two-tone deck, which ran at ngspice's default tolerances. At ss_cold, with every deck at reltol 1e-5 (vntol 1 nV, abstol 0.1 pA) and then tenfold tighter, the mixer's fit moved by 0.003 dB but the model's intercept by 0.61 dB (-15.84 to -15.23 dBm). The two-tone deck alone, run again with one set of fitted parameters, read -15.23, -15.54, -15.61 and -15.63 dBm at reltol 1e-6, 1e-7, 1e-8 and 1e-9. With it at 1e-8 the parameters fitted at 1e-5 and 1e-6 read -15.60 and -15.61 dBm. The LNA's fit still moves (its own intercept -5.11 to -5.59 dBm), but its product is about 10 dB weaker than the mixer's and shifts the chain by less than 0.01 dB there.

The model's two decks, which take seconds, now run at reltol 1e-8. At ff_cold and ss_hot the fits at reltol 1e-5 were not settled either: the mixer's intercept moved 0.23 dB at ff_cold, and the LNA's fit at ss_hot gave two products 4.8 dB apart. Their products (1.1 to 2.3 uV) lie under reltol times the nodes' bias, so the LNA and mixer decks now run at reltol 1e-6, and the study at that tolerance is still to be run. Every deck sets its method and all three tolerances on one `.option` line, and the bench refuses one that leaves any to ngspice's defaults. The model's two-tone at 1e-9 also showed that wrdata prints only 9 digits, so that two time values at the end of a 1 us run printed alike and the bench stopped, and the model decks now set numdgt to 15.

At reltol 1e-6 the study holds at ff_cold, tt and ss_cold (0.001 to 0.055 dB) and still fails at ss_hot, ss_hot_rbcs and ff_hot_rbcs (0.195 to 0.335 dB), whose fits hold the smallest third-order products (0.4 to 1.1 uV). A still tighter solver costs about 26 CPU min a corner, so the next attempt is a larger fit level at the hot corners; the item stays pending.

## The unit current follows the supply

vb_rf follows vdd at 0.52 V/V at tt and 0.71 to 0.79 V/V at the 1.08 V corners (biascell bench). Part of that is the beta multiplier itself: its unit current moves 0.34 /V at tt and 0.47 /V at ss_cold, because the drain of MN2 sits at pb and follows vdd while MN1's drain does not, and in weak inversion a few mV of threshold shift is a large share of the n Vt ln 8 across R1. With MN2's drain held by an ideal source the sensitivity falls to 0.034 /V, and with both mirrors ideal to zero. A cascode on MN2 (640 um by 0.5 um, its gate a diode drop plus 18 um of rppd above vss), MP1 4 um long and R1 shortened to 12.5 um to keep 25 uA at tt gave 0.03 to 0.06 /V at the five corners. It moves the unit current by -1.5% at ss_cold and +4% at 125 C, so it lands with the vb_rf loop that needs it, not alone.

## A supply-independent vb_rf cannot hold ff_cold's intercept and the 1.08 V corners' drain room

The iip3 row binds at ff_cold, and there it needs vb_rf of about 1.02 V or more: with vb_rf forced (model bench, LNA and mixer extracted) it reads -20.23 dBm at 0.95 V, -17.84 dBm at 1.02 V and -13.94 dBm at 1.10 V. Whatever drives vb_rf from vdd needs about 0.1 V, so the 1.08 V corners allow 0.98 V at most. A level that does not follow vdd takes its corner spread from the devices that set it, and every reference we tried puts ss_cold 0.15 to 0.25 V above ff_cold. Scratch runs of the bias cell alone (`benches/biascell.sp` with the candidate netlist):

1. The plan's loop: 18 unit currents into one RF finger (1.667 um, 0.13 um), a 5T amplifier holding its drain at a unit current through rppd and a diode (0.40 to 0.48 V). vb_rf 1.117 V at tt, 1.026 V at ss_cold, 1.032 V at ff_cold, slope 0.21, 0.18 and 0.11 V/V from the unit current above; at ss_hot_rbcs and ff_hot_rbcs the PTAT current needs more than vdd and the loop sits at the rail.
2. The cascoded unit current and the resistor-ratio reference scaled to 0.65 of vb_rf (so that its feed keeps 0.4 V), buffered by a 5T amplifier through a 0.65 rhigh divider onto 68 pF. A grid of RA, R2 and the reference device's width found no setting with ff_cold at 1.02 V or more and the 1.08 V corners under 0.98 V: at RA 40 um and R2 7 um the reference asks 1.087 V at tt, 1.022 V at ff_cold, 0.965 V at ff_hot_rbcs, 1.21 V at ss_cold and 1.19 V at ss_hot_rbcs. The amplifier saturates at the last two (1.07 and 1.05 V), and the psrr bench at ss_cold then reads rf_vds_margin 0.062 V. Where it regulates, the slope is 0.10 to 0.14 V/V at tt and 0.06 V/V at ff_cold.
3. The input pair cascoded (an ideal 0.86 V gate bias, to see the best case) and PMOS loads up to 4000 um: 0.031 V/V at ff_cold but 0.083 V/V at tt and 0.18 V/V at ff_hot_rbcs, where the loads keep only 0.11 to 0.12 V and the one-stage loop has a gain of 10 to 20. A PMOS clamp from vb_rf to vss, biased a diode drop and an IR drop under vdd, to cap the 1.08 V corners, clamped 0.1 to 0.25 V low from its drain-induced threshold shift, and its leakage reached the regulated corners.

A level that holds ff_cold's intercept needs vb_rf near 1.08 V at tt, so a cap at the 1.08 V corners must act within tens of mV of the regulated tt point, which takes a second high-gain loop. The lever that ends the conflict is the intercept at ff_cold itself (a gain that tracks its limit, the next step for the mixer): with it ff_cold can sit near 0.95 V, and the loop can keep 0.1 V everywhere. The generator stays as it was, and the rows it misses are listed (vb_rf_slope, replica_feed, the loop's regulation and phase margin).

## A stiff vb_rf costs supply rejection at ss_cold

The old generator puts 10.5 mV (tt) and 13.7 mV (ss_cold) of the 20 mV supply ripple on vb_rf, and 10.6 and 13.0 mV on the RF gates. 68 pF on vb_rf (eight 75 um cap_cmim) takes them to 1.01 and 1.51 mV on vb_rf and 3.93 and 4.54 mV on the gates (psrr bench, no mismatch, LNA and mixer extracted), but the supply rejection at ss_cold falls from 34.59 to 30.59 dB and rf_vds_margin from 0.123 to 0.109 V. The common-mode ripple on the gates was cancelling part of what the drawn mixer's unequal p and n routes turn into IF ripple (design review R3 and F7). A stiff vb_rf, from a capacitor or from the loop, must therefore land with the mirrored mixer. The sampled rows were not run with the capacitor.

## Margins over mismatch fall short over the ripple period

Reading the headroom figures over one period of the psrr bench's supply ripple, in place of the former headroom bench's steady supply, took two sampled margins under their rows in the whole run of c60cdf6: the RF pair keeps 0.0948 V over Vdsat at ss_cold sample 2 (0.1033 V at a steady supply) and the switching quad 0.146 V at tt sample 2 (0.152 V). The supply's trough and the 10 to 13 mV of ripple that vb_rf passes to the RF gates both come off these margins. Both rows are pending. The fix is a stiff vb_rf (design review F6) together with the mixer's next step, which sets the switch current and load drop again.
