Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan; a second review of the plan added the two cases
S1 and S2. Each row gives the failing case, its severity, the fix (or the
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
     - 0.5 pF and 3 kohm (corner above 100 MHz); bias lines referred to vdd; PMOS gate line decoupled
       to vdd.
     - supply_rejection row (8 seeds at 4 corners); the psrr bench also prints the ripple on the RF
       gates (5.3 mV at tt and up to 10.4 mV at ss_hot in single-corner psrr runs, above the plan's 2 mV budget, while the row holds with more than 20 dB to spare)
   * - R4
     - A PMOS feed with 0.2 V across it cannot hold vb_lo near 1.05 V and vb_sf near 1.0 V at
       ss_cold, so the RF pair falls into triode at every LO crossing.
     - high
     - vb_lo hangs from vdd through rppd (55 mV at tt); vb_sf is a follower replica over rhigh, fed
       by a weak-inversion PMOS mirror.
     - headroom bench, every corner: rf_vds_margin, switch_vds, follower_low, follower_high,
       replica_feed rows
   * - R5
     - At ss_hot constant-gm currents rise 1.2 to 1.7 times, the RF replica's feed starves and the
       switches keep a large share of the RF current.
     - high
     - vb_rf no longer comes from a replica fed by the constant-gm current (see S2); the bleeders get
       the RF copy's current less a switch current set by the bias block; cascode gate 0.15 V
       below vdd.
     - headroom bench at every corner (switch_share, replica_feed rows) and at the crossing corner
       ss_hot_rbcs; the crossing ff at 1.08 V and 125 C is a recorded run (all its rows hold)
   * - R6
     - An RF swing above the switch current turns the pair off; a cubic fitted across that cutoff
       reads clipping as third order.
     - medium
     - Model to be fitted at least 6 dB below the cutoff, two-tone at -41 dBm a tone or less.
     - the model bench, not built yet (pending)
   * - R7
     - psrr and the extracted runs would take far longer than the CI budget.
     - high
     - Chain run 250 ns, psrr 400 ns (300 ns settling, see S1), one whole signoff run timed in CI.
     - the wall time of the whole signoff run is printed in the CI log (139 s and 147 s in two .ci/run runs on clean clones of main);
       the 250 ns chain run is within 0.016 dB of a 1 us run at tt and ss_hot (recorded run)
   * - R8
     - The IIP3 table gave the mixer's share as -11 dBm instead of -13.5 dBm.
     - low
     - Table corrected.
     - unit test of the cascade formula in tests/test_rf.py; the model bench that prints each block's
       IIP3 is not built yet (pending)
   * - S1
     - The supply-rejection window opened one IF-coupling time constant after the LO starts, so the
       decaying output offset could read as ripple and pass a true miss.
     - medium
     - The follower gates reach vb_sf through 10 kohm (50 ns with 5 pF) and psrr settles 300 ns
       before its window; headroom reads its figures 260 ns after the LO starts.
     - psrr bench (its deck and the run length); the step of the mixer's output level at LO start
       (about 0.12 V common mode, seen in the headroom run at ff_cold) is what this guards against
   * - S2
     - Slow transistors with low-value resistors at 1.08 V and 125 C raise a 1/R^2 bias current by
       1.56 times, the RF replica's feed collapses and the pair leaves its plateau.
     - high
     - vb_rf = I*R2 + (1 + RA/RB)*Vgs with I from a weak-inversion beta multiplier (I goes as 1/R),
       so vb_rf depends on resistor ratios only.
     - corner ss_hot_rbcs in signoff/anise.toml runs every row without its own corner list there:
       feed 0.126 V, gm at 95% of its peak, RF margin 0.122 V, chain gain 18.5 dB (single-corner runs)
