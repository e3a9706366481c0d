Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan; a second review of the plan added the two cases
S1 and S2, a review of the first cut on transistors added F1 to F5, a review
of the drawn front end F6 to F9 and a review of the plan for the repairs P1 to P5. Each row gives the failing case, its severity, the fix (or the
reason for none) and the test or run that covers it. "Covered" means the named
bench runs in ``signoff run signoff/anise.toml`` at the corners named; a row
that is still open is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - On the plateau gm/I is small whatever the width, so a mixer of 20 um, 200 ohm and half the
       current bled gives too little gain and the chain misses 18 dB at the slow corners. In this kit
       gm/I on the plateau is about 3.3 /V, not the plan's 5.5 /V, and the plateau sits near 1 V.
     - high
     - Gain from I_RF * R_L: PMOS bleeders carry most of the RF current, 580 ohm loads, 40 um switches,
       isolated-well followers. vb_rf from a resistor-ratio reference at about 0.96 V. The bleeders'
       replica shares one drain node with an RF copy, held at the common node's level (switch share
       0.11 to 0.20 at every corner).
     - plateau bench (gm over its peak, gm/I and both derivatives at vb_rf, every corner);
       chain bench at every corner (conv_gain row)
   * - R2
     - A 400 um M1 has about 590 fF of input capacitance, so the LNA gain falls short.
     - medium
     - M1 300 um (30 fingers of 10 um), 90 ohm load, Lg 9.75 nH.
     - sparam bench prints the input capacitance from Im(Yin) and the LNA gain at the pins, every corner
   * - R3
     - The LNA output carries the whole supply ripple; through 1 pF and 10 kohm it reaches the RF gates
       and load mismatch turns it differential.
     - medium
     - The coupling is now 1.5 pF and 3 kohm (F1), whose corner lies near 35 MHz, not above
       100 MHz: at 10 MHz it passes 27% of the LNA output's ripple, about 5.4 mV of 20 mV, to
       the RF gates even with an ideal vb_rf (P2), and the gates are budgeted at 6 mV. Bias lines
       referred to vdd; PMOS gate line decoupled to vdd.
     - supply_rejection row (8 seeds at 4 corners); the psrr bench also prints the ripple on the RF
       gates. With the LNA and mixer extracted the gates carry 10 to 13 mV and the row holds with
       2.7 dB to spare (32.7 dB, ss_cold sample 2, whole run of signoff/anise.toml; 31.3 dB
       before the redraw changed the mismatch draws, see below). The margin
       fell from 20 dB when the mixer was drawn: in scratch runs of the psrr deck at ss_cold
       without mismatch the IF ripple is 0.000 mV with the schematic mixer and 0.37 mV with the
       extracted one, and it falls to 0.16 mV when the wiring capacitance of either the LO gate
       nets or the RF gate nets is left out. Their p and n routes differ (g_p and lg_p leave on
       Metal1, g_n and lg_n on Metal2), so the LO leaks unequally and the offset it leaves
       follows the supply. Routes that change layer at their crossing, so both sides see the same
       metal, are the mend; it is not made yet.
   * - R4
     - A PMOS feed with 0.2 V across it cannot hold vb_lo near 1.05 V and vb_sf near 1.0 V at
       ss_cold, so the RF pair falls into triode at every LO crossing.
     - high
     - vb_lo hangs from vdd through rppd (55 mV at tt); vb_sf is a follower replica over rhigh, fed
       by a weak-inversion PMOS mirror.
     - psrr bench, every corner: rf_vds_margin, switch_vds, follower_low, follower_high,
       replica_feed rows
   * - R5
     - At ss_hot constant-gm currents rise 1.2 to 1.7 times, the RF replica's feed starves and the
       switches keep a large share of the RF current.
     - high
     - vb_rf no longer comes from a replica fed by the constant-gm current (see S2); the bleeders get
       the RF copy's current less a switch current set by the bias block; cascode gate 0.15 V
       below vdd.
     - psrr bench at every corner (switch_share, replica_feed rows), including the crossings
       ss_hot_rbcs and ff_hot_rbcs; the other crossings run in make crossings (recorded runs)
   * - R6
     - An RF swing above the switch current turns the pair off; a cubic fitted across that cutoff
       reads clipping as third order.
     - medium
     - The model bench fits each block from two tones whose combined peak stays at least 6 dB
       under the cutoff (the bench stops otherwise), and the model limits the RF current at the
       switch current. Its two-tone runs at -50 and -44 dBm a tone.
     - model bench at every corner (row iip3), which prints the least switch current of its fits
       (switch_current_min_ma) and the cutoff referred to the pins (cutoff_pins_dbm); the model's
       intercept beside the transistor record (`make twotone`, same tones and levels, cores
       extracted) at every corner in the datasheet: the model lies 0.50 dB under to 0.15 dB over
       the record (-17.72 against -17.19 dBm at ff_cold, -14.69 against -14.46 dBm at ss_cold);
       the mixer's fit moves with the solver's tolerance (pending, model_fit_tolerance);
       least switch current 0.29 mA (ss_hot)
   * - R7
     - psrr and the extracted runs would take far longer than the CI budget.
     - high
     - Chain run 250 ns, psrr 400 ns (300 ns settling, see S1), one whole signoff run timed in CI.
       The extracted cores make each run about 8 times slower than the schematic (the headroom run
       at tt goes from 17 s to about 2 min), so the sampled rows run only at the corners where
       each margin is smallest.
     - the wall time of each whole signoff run is printed in the CI log. Before the model, two
       clean-clone runs of signoff/anise.toml took 1404 and 1475 s. With the model bench (block
       fits of the extracted cores, about 5 min a corner), the chain noise bench and the plateau
       fault (541 and 484 s), two clean-clone runs took 2588 and 2354 s, and at five corners with
       the model's fits at reltol 1e-6 the run took 3737 s (P4), over the 30 minutes aimed at; this
       is on the pending list. The 250 ns chain run is within 0.016 dB of a 1 us run at tt and
       ss_hot (recorded run)
   * - R8
     - The IIP3 table gave the mixer's share as -11 dBm instead of -13.5 dBm.
     - low
     - Table corrected.
     - unit test of the cascade (tests/test_linearity.py and tests/test_rf.py: -8 and -13.5 dBm
       give -14.58 dBm in both orders); the model bench prints each block's intercept referred to
       the pins (lna_iip3_pins_dbm, mixer_iip3_pins_dbm) and their cascade (cascade_iip3_dbm),
       in the datasheet at every corner: the LNA at -6.2 to +2.9 dBm, the mixer at -17.8 to
       -14.7 dBm, their cascade at -17.61 to -14.55 dBm
   * - S1
     - The supply-rejection window opened one IF-coupling time constant after the LO starts, so the
       decaying output offset could read as ripple and pass a true miss.
     - medium
     - The follower gates reach vb_sf through 10 kohm (50 ns with 5 pF) and psrr settles 300 ns
       before its window; the headroom figures are read over one ripple period in the same window.
     - psrr bench (its deck and the run length); the step of the mixer's output level at LO start
       (about 0.12 V common mode, seen in a headroom run at ff_cold) is what this guards against
   * - S2
     - Slow transistors with low-value resistors at 1.08 V and 125 C raise a 1/R^2 bias current by
       1.56 times, the RF replica's feed collapses and the pair leaves its plateau.
     - high
     - vb_rf = I*R2 + (1 + RA/RB)*Vgs with I from a weak-inversion beta multiplier (I goes as 1/R),
       so vb_rf depends on resistor ratios only.
     - corner ss_hot_rbcs in signoff/anise.toml runs every row without its own corner list there:
       feed 0.126 V, gm at 95% of its peak, RF margin 0.122 V, chain gain 18.5 dB (single-corner runs)
   * - F1
     - conv_gain was 18.48 dB at ss_hot_rbcs and 18.44 dB at ff with bcs resistors at 1.08 V and
       125 C, before any layout; the switches carried 0.17 to 0.21 mA each and every femtofarad on
       the common node cost about 0.011 dB.
     - high
     - Gain from the mixer: 770 ohm loads with the switches at about 9.4% of the RF current,
       1.5 pF RF coupling, 192 um bleeders, vb_lo lower, longer IF sinks (design failure notes).
       The drawn mixer may add at most 40 fF to each common node (0.44 dB); it adds 36.7 and 32.3 fF.
       The gate coils were retuned to 8.7 nH for the drawn LNA's input capacitance.
     - conv_gain on the extracted cores, now also at the CI corner ff_hot_rbcs: 20.23 dB worst
       (whole run); 20.43 dB worst on the schematic (`signoff sim signoff/anise.toml chain
       --schematic`); conv_gain_mismatch, 8 samples at ss_hot_rbcs and ff_hot_rbcs, 19.99 dB
       worst extracted; signoff/mixer.toml (SIGNOFF PASS)
   * - F2
     - The switch current is the small difference of two large currents set by 1/8.65 replicas;
       with 8 seeds rf_vds_margin was 0.0955 V at ss_cold and conv_gain spread 0.7 dB.
     - medium-high
     - RF copy at 1/4 of an RF device with its 1.67 um fingers, bleeder replica 53 um with 8.8 um
       fingers against the bleeders' 8 um; the switch current is now set by their width ratio
       (9.4% of the RF current) and not by a difference of mirrored unit currents.
     - own rows with 8 samples at tt, ss_cold, ss_hot_rbcs and ff_hot_rbcs, extracted (whole run):
       rf_vds_margin_mismatch 0.103 V worst, switch_vds_mismatch 0.152 V, follower_low_mismatch
       0.307 V; conv_gain_mismatch as in F1
   * - F3
     - The RF pair sat on the rising edge of gm (dgm/dVgs over gm 0.68 to 1.03 /V), and the chain's
       two-tone intercept at ff_cold was within 0.5 dB of the limit.
     - high
     - vb_rf raised by a larger PTAT part (R2 23 um), so it sits 0.07 V under the gm peak where
       the supply allows; at 1.08 V the feed caps it near 1.0 V. The switch current follows the
       RF current (F2), which gave the intercept back at ff_cold (design failure notes).
     - plateau_slope (every corner, at most 1.1 /V: 0.99 /V at ss_cold) and plateau_slope_tracking
       (tt, ff_cold, ff_hot_rbcs, at most 0.5 /V: 0.44 /V worst at ff_cold), with the plateau
       sweep's solver tolerance tightened (``signoff sim signoff/anise.toml plateau`` at each
       corner, bias cell schematic; design failure notes); the two-tone record at every
       corner with the cores extracted (`make twotone`, recorded runs); the iip3 row (model, every
       corner): -17.72 dBm worst at ff_cold, 0.28 dB inside the limit. The planted fault plateau_replica_wide draws the vb_rf generator's
       RF-type device ten times too wide and is caught by iip3 in the whole run (the model reads -18.72 dBm at tt, -21.54 at ff_cold
       and -22.65 at ff_hot_rbcs, where the switch current falls to 0.17 to 0.25 mA). The replica_feed
       row is missed further (0.054 V at ss_cold) and stays pending.
   * - F4
     - The RF pair's 5 um drain strips carried 2.25 mA each against 0.36 mA for a narrow Metal1
       line.
     - medium
     - RF pair with 12 fingers of 1.67 um, its copies at the same finger width, strips strapped
       on Metal2 and Metal3.
     - layout notes (doc/layout.md), each strip's current against the SG13G2 Process
       Specification's section 2.15; signoff/mixer.toml DRC and LVS
   * - F5
     - The switch gates swung to 1.626 V gate to bulk at ff_cold against the kit's 1.65 V.
     - low
     - Kept measured; vb_lo now sits lower.
     - own row switch_gate_stress from the psrr bench, every corner

   * - F6
     - vb_rf follows the supply: 0.53 V/V at tt and 0.77 V/V at ss_cold, its PMOS feed near
       triode, and 10.5 to 14.2 mV of the 20 mV ripple on vb_rf and on the RF gates.
     - high
     - Open. The cause is in two places: the unit current moves 0.34 to 0.47 /V with vdd (MN2's
       drain follows pb), which a cascode on MN2 cuts to 0.03 to 0.06 /V, and the feed. A loop
       that holds vb_rf regardless of vdd could not keep the iip3 row at ff_cold (it needs about
       1.02 V there) and 0.1 V of driver room at the 1.08 V corners at once, and holding vb_rf
       stiff (68 pF) took supply_rejection at ss_cold from 34.6 to 30.6 dB without mismatch,
       because the vb_rf ripple was cancelling part of the drawn mixer's own conversion (F7).
       The generator stays as it was; the loop lands with the mirrored mixer and the intercept
       lever of F8. Attempts and figures are in the design failure notes.
     - biascell bench, every corner: vb_rf_slope (missed, pending, 0.17 to 0.79 V/V); psrr bench:
       vb_rf_ripple and rf_gate_ripple (missed, pending); the loop's regulation and phase margin
       rows are not built (pending)
   * - F7
     - The drawn mixer is not a mirror image and converts supply ripple by itself (0.373 mV of
       IF ripple at ss_cold without mismatch).
     - high
     - Open, for the next step (the mixer redrawn as mirror halves).
     - supply_rejection (8 seeds at 4 corners); the own row without mismatch comes with the
       redraw
   * - F8
     - The iip3 row's margin at ff_cold lay inside the solver's noise, and the chain has too much
       gain ahead of the mixer there.
     - high
     - Measurement: every model deck sets its method and tolerances and the bench refuses one
       that does not; the LNA and mixer fits run at reltol 1e-6 and the model's decks at 1e-8.
       A tenfold tighter tolerance moves iip3 by 0.055 dB at ff_cold, where the row binds
       (-17.88 dBm), and by 0.2 to 0.34 dB at the hot corners (pending, model_fit_tolerance).
       Design margin (2 dB at every corner) is open for the next step.
     - iip3 (locked) at every corner; the tolerance study and make twotone, recorded
   * - F9
     - The plateau rows passed a bias point that is not a plateau.
     - medium
     - The RF device's own intercept was swept against its gate bias with its 1.5 nH coil at
       every corner (make rfpair). Above about 0.85 V it rises with the gate bias at every
       corner, with no interior maximum, so the best point is as high as the driver's room allows (vdd - 0.1 V).
       Today's vb_rf is within 1 dB of that at tt and ff_hot_rbcs, above it at ss_cold and
       ss_hot_rbcs (whose feed keeps less than 0.1 V, replica_feed pending), and 2.5 dB short of
       it at ff_cold, where the 1.32 V supply would allow 1.22 V. The plateau limits are not
       re-derived, because the generator that would move vb_rf there did not land (F6).
     - make rfpair (recorded runs, and the datasheet's plateau plot); plateau rows, read with the
       copy's drain held at 0.45 V, under the switch common node's level, where the gm curve is
       flatter than in the circuit
   * - P1
     - A loop driver still has vdd - vb_rf across it.
     - high
     - replica_feed measures vdd - vb_rf over the ripple period (psrr bench). The cap at the
       slow corners conflicts with ff_cold's intercept (F6).
     - replica_feed (missed at the 1.08 V corners, pending)
   * - P2
     - The 1.5 pF and 3 kohm coupling passes 28% of the LNA output's ripple at 10 MHz; a vb_rf
       line without loop gain carries 12 mV.
     - medium-high
     - Rows on vb_rf (1 mV) and the RF gates (6 mV) are in the psrr bench. The line impedance is
       not lowered yet (F6). The gain-step part is open for the modes.
     - vb_rf_ripple, rf_gate_ripple (missed, pending)
   * - P3
     - ss_hot leaves CI and with it the two-tone record.
     - high
     - ss_hot stays in the recorded two-tone and model runs and in make crossings; the
       intercept lever at the hot crossings is open for the next step.
     - make twotone, make crossings and the tolerance study, each with ss_hot (recorded runs)
   * - P4
     - At five corners the rows cost about 310 CPU minutes.
     - high
     - The headroom bench is gone and its figures come from the psrr runs. A 20 ps step and the
       KLU solver were studied at the binding corners and neither holds or pays (recorded runs).
     - the wall time printed for each whole run; ci_time pending with its figure
   * - P5
     - An LO buffer whose swing follows a PTAT tail overstresses the switch gates at 1.32 V, 125 C.
     - medium
     - Open, for the LO buffer.
     - switch_gate_stress; the stress crossing comes with the buffer

Leaf cells redrawn as schematics
--------------------------------

The four leaf cells were typed out as xschem sheets by a script until the
redraw; they are now drawn by hand and are the only source of the cells. The
redrawn sheets were compared once with the last netlists of the typed-out
sheets (commit 4fcc912, ``make netlists`` in a worktree at /tmp/before), device
by device, with this command from the project's root::

    for cell in lna mixer bias ifbuf; do
      if diff <(grep -E '^(X|\.subckt)' /tmp/before/build/xschem/$cell.spice | sort) \
              <(grep -E '^(X|\.subckt)' build/xschem/$cell.spice | sort); then
        echo "$cell: $(grep -c '^X' build/xschem/$cell.spice) devices, names, nodes and parameters equal"
      fi
    done

It printed::

    lna: 10 devices, names, nodes and parameters equal
    mixer: 20 devices, names, nodes and parameters equal
    bias: 48 devices, names, nodes and parameters equal
    ifbuf: 14 devices, names, nodes and parameters equal

Only the ``*.PININFO`` comment changed: the bias cell's seven outputs are now
declared as outputs. The devices are listed in a new order, and the mismatch
samples draw their deviations in that order, so the sampled rows moved in the
first whole run after the redraw (clean clone of commit aa682b5) while every
row still held: supply_rejection 31.3 to 32.7 dB, rf_vds_margin_mismatch 0.106
to 0.103 V, switch_vds_mismatch 0.155 to 0.152 V, follower_low_mismatch 0.317
to 0.307 V, conv_gain_mismatch 19.84 to 19.99 dB. Two figures without
mismatch moved too, and that showed solver noise in their benches: the plateau
slope at ff_cold (0.459 to 0.420 /V, now measured at tighter tolerance) and
the model's intercept at ss_cold (-14.86 to -14.69 dBm, pending as
model_fit_tolerance). Both are in the design failure notes. ``xschem/netlist.sh`` now refuses a netlist with an
unnamed net (a wire end off its pin) and a port order unlike the symbol's.
