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
