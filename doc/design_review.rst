Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. A second review added two cases. Each finding below has the failing case that
was shown, its severity, what was done, and the run or row that covers it. Rows are those
of ``signoff/iglint.toml``. A row still listed in ``signoff/pending`` covers its finding
only once it is met. Measured figures quoted below come from the schematic, in the full
``signoff run signoff/iglint.toml`` of this design, unless a row names another bench.

The gyrator changed after the review (the follower became a common-gate device, see
finding 9). That change was reviewed against the same cases, and its own cases are
findings 9 to 11.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gyrator nodes between two current sources had no DC level, and two inverting
       stages in a loop latched (tt at code 7, ss_cold with a 4% mirror error).
     - high
     - Each side is a grounded gyrator with exactly one inversion, so it sets its own DC
       levels without common-mode feedback.
     - Rows main and startup at every corner (wake bench), and the crossing runs.
   * - 2
     - The neggm pair latches on the active inductor's DC conductance Gm1 when its gm
       exceeds Gm1.
     - high
     - The pair's gates are AC coupled through 100 fF MIM capacitors and biased through
       25 kohm, which removes the upper bound on its gm.
     - Rows main, startup and swing_mismatch. The planted fault in neggm's mirror ratio
       is pending.
   * - 3
     - The tank swing ran past the gyrator's linear range, so the frequency fell below
       the small-signal model, and precharging the ports slewed the inner nodes.
     - high
     - Open. The tail is 2.25 times INEG, and the wake bench prints the tank swing
       (tank_swing_mvpp), which is 0.8 to 1.1 Vpp differential at tt. The limiting
       buffer restores the output swing.
     - Row model_agreement. The model bench takes the transient's swing into a
       describing-function correction, and its transistor reference is the core under
       ideal bias currents, which stays listed in ``signoff/pending``.
   * - 4
     - The linear DAC made the step from code 0 to 1 larger than the fine-tune span, so
       cover_overlap was negative at a fast corner in the low range.
     - high
     - The fine-tune input adds an absolute current of T units (T at least 1.3), so
       adjacent spans overlap by 0.3 units of current at every code.
     - Row cover_overlap at every corner, and the alpha fit of the gyrator_ac bench.
   * - 5
     - The corner spread of the frequency at a fixed current was larger than 1.2, so
       ss_hot missed 930 MHz and ff_cold could not reach 400 MHz.
     - high
     - The code span is planned for a factor of 1.3 either way. The measured spread at
       code 4 in the high band is 0.74 (ss_cold and ss_hot) to 1.33 (ff_cold) of tt, so
       the plan's factor holds. The slow corners still miss 930 MHz, which stays open.
     - Rows cover_* at every corner.
   * - 6
     - Device and wire capacitance on the tank nodes broke the MIM share, so r came out
       near 0.58 and the low range's bottom was missed.
     - high
     - Banks are switched in on the tank node, the M1 gate node and the common-gate
       source node, each sized to its node's whole high-band capacitance.
     - The gyrator_ac bench (band_ratio), rows cover_low_* and run_current.
   * - 7
     - The sleep bench read leakage before it settled (ff_hot, 200 to 300 ns after EN
       falls).
     - medium
     - EN stays low for 60 us, the last 5 us are averaged, and the post fails the run
       when they differ by more than 5% from the 5 us before.
     - Row sleep_current.
   * - 8
     - Waking from sleep for each tuning point is over 600 transients, past the CI
       budget.
     - medium
     - One transient a band steps CODE and VTUNE through 24 points.
     - The CI time printed by ``.ci/run``.
   * - 9
     - Second review, case 1. The two stacked gate-source drops of the follower gyrator
       do not fit 1.62 V at the top code. A single-gyrator bench confirmed it (tank
       node at 1.45 V at tt).
     - high
     - The non-inverting transconductor is a common-gate NMOS under the tank node, so the
       stack holds one gate-source drop. A replica sets the common-gate gate, and a
       constant current IREP holds M1's drain-source voltage near 0.19 V at every code.
     - Rows main and startup at ss_cold and ss_hot (1.62 V).
   * - 10
     - Second review, case 2. Start-up was never measured at the fine-tune ends, where
       the bias is furthest from the mid-tune level.
     - medium
     - The wake bench also wakes at code 0 with VTUNE = 0.3 V and at code 7 with
       VTUNE = 1.5 V, in both bands at every corner.
     - Rows startup and bias_settle (each case is printed, and the worst is judged).
   * - 11
     - The common-gate gyrator's Q is near one without help, so the resonance is weak
       and moves with the pair.
     - high
     - A series resistor from the tank node to M1's gate adds loop delay and lifts the
       tank Q to 2 to 6.
     - The gyrator_ac bench (tank_q figures).
   * - 12
     - The low band at code 0 and VTUNE = 0.3 V had too little excess gain to start at
       ff_cold, because the banks' switches add loss.
     - high
     - BAND = 0 adds one INEG to the pair's tail and half of it to each side's PMOS
       source, so the gyrator's DC currents do not move.
     - Rows main and startup at ff_cold and ff_hot in band 0.

Review after the first landing
------------------------------

The first landing was measured at every corner and the plan was revised. One reviewer
with only the requirements, the revised plan and the first landing's netlists found
five faults by hand arithmetic, and a sixth was found in the first landing's waveforms
(A1 to A6). Figures in this table come from the schematic neggm on the extracted
resonator, in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Fixed PMOS returns with a controlled tail leave M2 with 30 uA instead of 75 uA at
       ff_hot, code 0, and the frequency drifts 35% as the control settles.
     - high
     - The returns MRP and MRN are copies of the tail's own reference (MPC fed from NC),
       three units each against six in the tail.
     - The core bench prints m2_departure_pct (8.5% at tt in band 0 and 9.5% in band 1 in
       ``signoff sim signoff/iglint_core.toml core --corner tt``), which is still above
       what the returns' ratio gives, because MT loses saturation at code 0 (review B2).
   * - A2
     - A loop gain about DC cannot show the amplitude loop's stability, and a detector
       on the pair's common-source node has a direct path of the wrong sign.
     - high
     - The detector sits on the pair's gates against a replica biased from VBN, their DC
       level, so the tail does not reach it. The amplitude step bench steps the loop's
       reference in settled oscillation.
     - ``make stability`` (amplitude_step): overshoot 14 to 44% at tt, ss_cold, ff_hot
       and the four crossings against a 20% target, which stays open.
   * - A3
     - A fast device at 0 C with high passives pushes the gyrator's delay share x near
       0.99 at 140 uA.
     - high
     - Open. The crossings include ff at 0 C with high passives.
     - ``make stability`` (gyrator_raw): 88 of 144 cases missed Q 2 to 8 and x 0.8 or
       less on the schematic before this landing's neggm.
   * - A4
     - A 5% coverage margin cannot hold 3 sigma of mismatch at 2% sigma and extraction.
     - medium
     - Open. The targets are 8% margins and 1.5% sigma. Extraction still takes about 15%
       off the high band.
     - Rows cover_* and cover_overlap, and ``make mismatch_50``.
   * - A5
     - CI was over 30 minutes before extraction and the second configuration.
     - medium
     - Tuning points of 38 ns at a 10 ps step, and short benches for faults.
     - The CI time printed by ``.ci/run``.
   * - A6
     - At ff_hot the pair had 0.11 to 0.16 V drain-source at codes 4 to 7 and codes 5 to
       7 did not oscillate.
     - high
     - VBN comes from a copy of M1 at six times its density, 0.11 to 0.25 V above the
       tank's DC level, so the pair keeps its headroom. Every wake case oscillates at
       ff_hot in the wake bench.
     - Rows main, startup and cover_* at ff_hot.

Review of the amplitude loop
----------------------------

The amplitude control was built as a proportional loop, not as the servo on the pair's
common-source node that the plan proposed, so the changed plan was reviewed again by one
reviewer with only the requirements and that plan. The reviewer ran small decks of
device groups (SKY130 models, ideal bias, schematic devices) and 40 mismatch copies of
the detector chain, but not the whole circuit. Findings B1 to B9 below. Polarity of the
loop, headroom of the returns and stability showed no fault in those decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The high band tops out at 925 MHz (tt), 809 MHz (ss_cold) and 737 MHz (ss_hot) at
       code 7 and 1.5 V, and the low band at 444 and 406 MHz at ss.
     - high
     - The MIMs on A and on M1's gate are removed, the B units and bank grow, RF is
       1.8 kohm, and the code unit is 15 uA. The tuning bench at the five corners on the
       freq-plan branch (commit 5c09da4, extracted core) covers 203 to 809 MHz in the low
       band and 436 to 1624 MHz in the high band, with a 7.8% margin at the low band's
       bottom (ff_cold) and 8.3 to 15.4% at the other edges.
     - Rows cover_high_top and cover_low_top.
   * - B2
     - At code 0 TAIL sits at 42 to 87 mV, MT sinks 109 to 210 uA of 420 uA, and the
       returns still source their full share into M2.
     - high
     - Open. Bias VBN from a pair replica stacked on a tail replica, and set the returns
       from the real tail.
     - m2_departure_pct of the core bench.
   * - B3
     - The preamplifier's inputs are in triode at ff, 70 C (0.09 V across a 0.23 V
       saturation edge), so the chain's gain is 0.4 to 0.9, not 2.5.
     - high
     - Open. Lower the preamplifier's output common mode or raise VDET by about 0.3 V.
       A regular-threshold five-transistor error amplifier cleared the headroom in
       one-case wake runs but slowed the wake at ss_cold and ff_hot, so it was not kept
       (failure note on the high-gain error amplifier).
     - The amplitude step bench (step_pct per uA of reference step).
   * - B4
     - Detector against replica offset is 28 mV (1 sigma), as large as the settled
       detector signal, and the zero-swing tail share spans 0.23 to 0.70 at tt.
     - high
     - Open. Detector and preamplifier devices of 20 um2 each, after B3 raises the gain.
     - Row swing_mismatch (eight samples), and ``make mismatch_50``.
   * - B5
     - The replica runs at 1.67 times the followers' density, so VREF is 23 mV below VDET
       at zero swing and the start share is 0.30 (0.02 in the worst of 40 samples).
     - high
     - Open. A replica at lower density raised the settled swing to 600 to 840 mVpp in
       one-case wake runs, so the density waits for B3.
       With the error amplifier above, a replica 1.1 times less dense kept the tail fully
       on at zero swing, and that try was not kept either.
     - Rows main and startup under mismatch (eight samples in the tuning bench).
   * - B6
     - faststart's PCAS pull turns the returns on for 6 ns before the tail, 100 to
       232 uA into each tank node.
     - medium
     - Open. Without the pull the tt case at code 0 settled in 42 ns instead of 24 ns,
       so it stays until the pull moves to NC.
     - Rows startup and bias_settle.
   * - B7
     - At ss, 0 C, 1.62 V the steering's current source keeps 0.11 to 0.15 V.
     - medium
     - Open, with B3.
     - Rows startup at ss_cold.
   * - B8
     - The block draws about 534 uA settled at tt and code 7, against its 0.5 mA budget.
     - medium
     - Open. The whole circuit's run current is 2.15 mA at tt in the high band, inside the
       specification's 4 mA.
     - Row run_current.
   * - B9
     - The plan's arithmetic: MESI spans 10 to 52.5 uA and the code 7 start tail is
       675 uA at VTUNE = 1.5 V.
     - low
     - The numbers in this document use the corrected values.
     - None needed.

Wake conditions
---------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Wakes after 5 ns of sleep, or with BAND raised with EN, can miss 40 ns.
     - medium
     - The Pins table sets a 15 ns sleep, 200 ns BAND lead and 0.2 pF IREF load.
     - Wake cases sleep15, short_sleep5, band_lead200.
