Design review
=============

The plan was reviewed before design work began, by reviewers who were given only the
specification, the plan and the kit notes. Each finding below has a concrete failing case.
The plan was fixed as shown, and no limit of the specification was eased. The last column
names the test or run that covers the finding, and says so plainly where none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the zero at a quarter of a 12.5 MHz bandwidth the loop peaks 2.02 dB at tt and
       2.77 dB at ff_cold, where R·C falls to 0.64. Read as a crossover, 12.5 MHz gives an
       18.9 MHz closed-loop bandwidth.
     - high
     - Bandwidth is the closed-loop -3 dB figure. The filter is placed from the ring gain
       measured at tt: crossover 8.5 MHz, zero at an eighth of it, third pole at eight times
       it. CALWAIT defaults to 128 cycles.
     - ``tests/test_loopfilter.py`` and ``tests/test_model.py`` (a type-II loop with
       ζ = 0.707 peaks 2.1 dB, a first-order loop's -3 dB point, readers off by 2 or on the
       wrong edge), the ``model`` bench's bandwidth and peaking rows at every corner, and the
       planted fault that exchanges C1 and C2. ``CALWAIT`` is now 544 cycles (R4-3).
   * - DR-2
     - Ideal bank capacitors scale with cfac, so at both ff corners the lowest band runs
       about 12 % fast and the range row fails near 6.7 GHz.
     - high
     - The bank is made of switched FinFET capacitors. The tt range is sized from the ss and
       ff ring runs with 5 % margin, and the ring bench reports any ideal capacitance left
       in the ring.
     - The ``ring`` bench at every corner (``ideal_cap_ff``, range rows), and at the four
       range crossings in ``make crossings``.
   * - DR-3
     - A binary bank steps 4 % between the fastest bands, more than a 3.7 % band span, so
       the top pairs do not overlap at all.
     - high
     - Each band tunes by at least 1.35 times the bank's largest step at every corner, and
       the overlap row covers all 31 pairs.
     - The ``ring`` bench printing the smallest of all 31 overlaps at every corner. The cold
       starts of the ``logic`` bench run the band search at ss_cold, tt and ff_hot.
   * - DR-4
     - A square reference through the RC-CR split gives 38.5° of spacing in place of 90°, so
       ripple no longer cancels.
     - medium
     - The reference is a sine (0.2 to 0.7 V peak to peak from 50 Ω), and a square clock
       needs an external low-pass. The reference duty error is held under 2 %.
     - ``benches/tb_refiq.sp`` at tt prints the I/Q spacing and duty error. The ``refiq``
       seeds bench prints both with mismatch at 0.2 and 0.7 V at every corner, and the
       ``spur`` bench reads the ripple that a sine through the split leaves on ``vt``, both in
       the sign-off run.
   * - DR-5
     - The path from a ring edge to the retimer (90 to 145 ps) falls into the setup and hold
       zones of 125 to 167 ps ring periods at some ratio and corner, and one slip is 11 to
       15° of I/Q error.
     - medium
     - A pair clocked by ``ck2`` retimes first, so the ring-clocked pair sees one TSPC delay
       and one clock-to-output, with 20 ps of setup and hold margin.
     - The ``divider`` bench prints the setup and hold of both retiming pairs for N = 24, 28
       and 32 and ``sch_retimer_margin_ps``, the smallest, at every corner in the sign-off
       run.
   * - DR-6
     - The band chosen at ``vmid`` can leave the target 13 mV inside the window, and an
       acquisition that never locks has no time-out, so ``locked`` and ``lol`` both stay low.
     - high
     - A reach check at ``vlo`` and ``vhi`` moves at most twice toward the target, and
       acquisition times out after 2048 cycles and then sets ``acq_fail``.
     - The ``logic`` bench: ``dr6_target_sweep_ss_cold`` and ``dr6_target_sweep_ff_hot`` raise
       the target across one band step in five cold starts, and ``dr6_override_out_of_reach``
       must time out twice and set ``acq_fail``.
   * - DR-7
     - A restarted band search starts from the current band and wraps past band 0 to
       band 31 (13.3 GHz), so the loop never locks.
     - high
     - Every entry to the band search sets ``hold`` and band 16, and the band arithmetic
       saturates at 0 and 31.
     - The ``logic`` bench: ``dr7_n32_to_n24_ff_hot``, ``dr7_n24_to_n32_ss_cold`` and
       ``dr7_loss_in_band31_ss_cold``, each locking within 30 µs with the search starting at
       band 16 and no band step larger than a binary step.
   * - DR-8
     - One bench holding the mismatch sweep, the ring map and the impulse sensitivity needs
       about 48 CPU-minutes a corner, and every planted fault reruns it.
     - medium
     - Separate ``ring``, ``divider``, ``spur``, ``model`` and ``loop`` benches, a reduced
       deck for the mismatch seeds, faults aimed at short benches, and the tt loop run always
       on transistors.
     - Every command bench prints its CPU-minutes in the CI log, and CI prints the whole
       run's time.
   * - DR-9
     - A locked ``vt`` 13 mV from the window's edge leaves the window after a step of 2 to
       3°, so the agreement row would compare with an extrapolated model.
     - medium
     - The loop run presets the band and ``vt`` within 50 mV of the window's centre and
       starts 10° off. The ring is characterised from 0.10 to 0.60 V.
     - The ``loop`` bench's preset at the lock point. ``make model-sweep`` runs the steps of
       5°, 10° and 20° each way, and has not been run yet.
   * - DR-10
     - At 125 °C, 0.665 V and an 8 MHz bandwidth the ring's jitter share is 1.9 ps, or
       2.5 ps with a 3 MHz flicker corner, not the 1.0 ps budgeted.
     - medium
     - The ring gets 5 mW at tt, and its noise is measured at ss_hot and ss_cold.
     - The ``model`` bench's ``jitter_est_ps`` and ``ring_fom_db`` at every corner in the
       sign-off run (model estimate). The first ring missed both (7.2 to 7.8 ps); the repaired
       ring meets both, at 1.08 to 1.45 ps (model bench at every corner on commit 121d946,
       doc/jitter.rst).
   * - DR-11
     - The power table added to 5.5 mW where its lines give 5.7 mW.
     - low
     - Recomputed with the new ring budget (8.3 mW).
     - The ``loop`` bench's ``sch_power_mw`` at tt.
   * - R2-1
     - The logic's clock came only from ``refiq``, which ``en`` gates, and ``en`` is a
       register of the logic. After reset ``en`` is low, so the logic is never clocked and
       the synthesiser can't start.
     - high
     - ``refiq`` has an always-on squaring path from ``ref`` to a new port ``clk``, which
       ``en`` does not gate.
     - The ``refclk`` bench and its rows ``clock_from_reset`` and ``clock_from_reset_duty``
       at every corner (``en`` low, 0.2 V peak-to-peak sine), and the ``logic`` bench's reset
       test and cold starts from reset.
   * - R2-2
     - With its band frozen the first ring moved about 640 MHz over temperature and 525 MHz
       over supply, so a band chosen at one end of the box loses 8 GHz at the other.
     - high
     - The fixed share comes from ``ibr`` and the centring path ``track`` trims it through
       ``vtr`` (see R3-3 and R4-4).
     - The ``ring`` bench's drift by term and ``sch_track_margin_pct`` at every corner, and
       the ``track`` bench.
   * - R2-3
     - At N = 28 a single-edge ``ck2`` retiming pair rounds the quarter period of 7 ring
       cycles to 6 or 8 (12.9°).
     - high
     - Already handled: the first retiming pair samples on both ``ck2`` edges.
     - The ``divider`` bench's whole-chain run at N = 28 (I/Q error and the ``ck2`` pair's
       margins) and its own row ``retimer_margin``, at every corner in the sign-off run.
   * - R2-4
     - The reference may be 0.2 to 0.7 V peak to peak, so a linear path moves Kpd by up to
       3.5 and a limiting one squares the wave ahead of the split.
     - medium
     - Limiting only after the split. The model takes Kpd at both amplitudes and judges on
       the worst.
     - The ``model`` bench (Kpd at 0.2 and 0.7 V peak to peak through ``refiq``), the
       ``refiq`` seeds bench and the ``spur`` bench, each at both amplitudes and every corner
       in the sign-off run.
   * - R2-5
     - A 128-cycle calibration wait is 4.0 time constants of the slow closed-loop pole at tt
       and 2.7 at the slow end.
     - medium
     - ``CALWAIT`` defaults to 544 cycles.
     - The ``model`` bench's ``calwait_tau_ratio`` (at least 10) at every corner. ``CALWAIT``
       resets to 68 units of 8 cycles in ``kasro_regs``, and the ``logic`` bench's cold starts
       calibrate with it.
   * - R3-1
     - The first lock test passed a run whose error ramped 0.045° a cycle, and never checked
       the count or ``vt``.
     - high
     - The settled test: final value within 5 % of the step for 20 cycles, fitted drift under
       1 % of the step, exactly N ring cycles in each cycle, ``vt`` in the window, with ``vt``
       preset at the lock point.
     - ``tests/test_measure.py`` (slow tail, ramp and halving divider read as not locked, a
       settled run as locked) and the ``loop`` bench at every corner.
   * - R3-2
     - With the tails and the transconductor on the PTAT core, the filter placed at tt gives
       6.4 MHz at ss_cold and 26.8 MHz at ff_hot.
     - high
     - Detector tails from a current flat over temperature and inverse to a resistor, and the
       transconductor's gm following 1/R.
     - The ``model`` bench's ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db`` and
       ``loop_gain_ratio`` at every corner.
   * - R3-3
     - The ring's fixed share was a FinFET on ``en``, so the frequency followed the supply at
       7.5 GHz/V and ``en`` at 10 GHz/V.
     - high
     - The fixed share is ``ibr`` from ``bias``, ``en`` only switches, and ``track`` centres
       ``vt``.
     - The ``ring`` bench's ``sch_kvdd_ratio``, drift by term and ``sch_track_margin_pct`` at
       every corner.
   * - R3-4
     - refiq's 2-fin squarers give 4.4 % of duty error at one sigma and 0.2 V peak to peak.
     - high
     - Duty correction on each squarer (see R4-5).
     - The ``refiq`` seeds bench's ``sch_duty_err_3sigma_pct`` (row ``refiq_duty``) at every
       corner, and the ``spur`` bench's seeds, which run through ``refiq``.
   * - R3-5
     - The phase reader skipped a reference edge with no feedback edge, so a divider at half
       rate read as locked.
     - medium
     - ``phase_error_deg`` raises on such an edge and returns the edge times with the errors.
     - ``tests/test_measure.py`` (a halving divider and a dropped edge).
   * - R3-6
     - Five whole-deck loop runs of 46 to 60 CPU-minutes put CI at 67 minutes.
     - medium
     - The whole transistor deck at tt, and at the other corners the behavioural settling run
       with ten transistor cycles started in lock. Every settling run starts its filter where
       the phase step leaves the loop's slowest mode still, which cut the tt run from 100 to 42
       reference cycles. Holds of 3.25 cycles and three preset runs, whose C1 correction counts
       the lock point's pull, cut each bench by another 7 to 14 CPU-minutes, and the ring and
       model benches that run ahead of the loops take 3 to 5 CPU-minutes a corner.
     - The ``loop`` bench's CPU-minutes and the whole run's time, printed in the CI log and
       given in the README.
   * - R4-1
     - Held Kpd alone leaves gm·R1 spreading 1.46, so the loop gain is 0.70 of nominal at
       ss_cold.
     - high
     - The transconductor's bias makes gm follow 1/R, and ``track`` keeps the lock point near
       ``vmid``.
     - The ``model`` bench's ``gm_r1``, ``loop_gain_ratio`` and bandwidth rows at every corner.
   * - R4-2
     - Counts of 128 cycles at ``vlo`` and ``vhi`` can't set a gain select.
     - high
     - The gain select stays a fallback, built only after another review.
     - None: the gain select is not built.
   * - R4-3
     - 480 cycles of calibration wait is 9.7 time constants at ss_hot.
     - high
     - ``CALWAIT`` defaults to 544 cycles.
     - The ``model`` bench's ``calwait_tau_ratio`` at every corner.
   * - R4-4
     - A frozen band leaves about 100 MHz against 640 MHz of temperature drift and 525 MHz of
       supply drift.
     - high
     - A supply-independent ``ibr`` and the centring path ``track``.
     - The ``ring`` bench's ``sch_track_margin_pct`` and drift by term at every corner.
   * - R4-5
     - A squarer biased from its own output average is a proportional loop and leaves 3.4 % of
       duty error at 0.2 V.
     - high
     - An integrating amplifier against ``vdd/2`` on each squarer.
     - The ``refiq`` seeds bench at 0.2 and 0.7 V, rows ``refiq_duty`` and ``refiq_iq``, at
       every corner.
   * - R4-6
     - A test waiting three slow time constants needs about 100 cycles at tt, and the CPU
       table added wrongly.
     - low
     - The settled test bounds the fitted drift instead.
     - The ``loop`` bench's settled test and its CPU-minutes in the README.
   * - R5-1
     - Right after lock ``vt`` may sit anywhere in the middle 60 % of a band, where the first
       ring's gain reached 1.47 times the placement value at ff_cold.
     - high
     - The ring's control law is flattened over the middle 60 % of a band, and the bandwidth
       rows are judged over those lock points.
     - The ``model`` bench's bandwidth and peaking rows over N and the lock points, at every
       corner.
   * - R5-2
     - A MOS capacitor in ``track`` leaks enough at 125 °C to hold ``vt`` 55 to 170 mV off
       ``vmid``.
     - high
     - ``track`` integrates on a capacitor of the filter's kind with a transconductor under
       1 µS.
     - The ``model`` bench's ``track_offset_mv`` (at most 40) and the ``track`` bench.
   * - R5-3
     - A mirrored 10 µA reference as the ring's fixed share adds about 6 ps above the loop's
       bandwidth.
     - high
     - The gate of ``ibr``'s output mirror is filtered by an RC of the filter's kind with its
       corner below 1 MHz.
     - The jitter estimate's share of ``bias``'s 500 kΩ on ``ibr``'s gate, 6.2 to 6.5 ps at
       the five corners (model bench, commits fd77dce and f0f67f3). The repaired ring drops that
       filter, and the PMOS line filter covers ``ibr``'s noise (commit 7148b8a).
   * - R5-4
     - The slowest closed-loop pole is now the centring path's, which would make the
       calibration-wait ratio 0.1.
     - high
     - The wait is rated against the slowest pole that carries more than 1 % of a step.
     - The ``model`` bench's ``calwait_tau_ratio`` at every corner, and the model's pytest
       cases of the slowest time constant.
   * - R5-5
     - The tracking margin ignored the 0.3 of the band span that the lock point's place can use.
     - medium
     - ``sch_track_margin_pct`` subtracts 0.3 of the span and ``track``'s own offset.
     - The ``ring`` bench at every corner.
   * - R6-1
     - Every starver takes its gate from an unfiltered diode mirror of current gain 12 (PMOS
       line) and 35 (NMOS line), which puts the ring's FoM near -145 dB by hand.
     - high
     - Filtered gate lines for the fixed share and a low-gain control path from ``vt``, sized
       by R7-1's rule.
     - ``ring_fom_db`` and the jitter estimate's shares by source at every corner (model
       bench, ``python3 -m kasro.bench model --corner C`` at commit 121d946, and the sign-off
       run). The ring note gives the figures before and after the repair.
   * - R6-2
     - ``refiq``'s duty error leaves up to 5 mV of ripple at the reference frequency on
       ``vt``, which saturates the envelope detector, so calibration read every code equal in 4
       of 8 cases at tt.
     - high
     - Duty correction on each squarer (R4-5) and an envelope detector that reads the second
       harmonic alone (R7-3).
     - The ``refiq`` seeds bench, the ``envdet`` bench's ``sch_ed_fund_rejection_db`` and the
       ``spur`` bench's ``sch_cal_flat_count``, each flat calibration a listed miss. The spur
       bench is run by hand (tt and ss_hot whole, ss_cold 5 of 8 cases) until a corner fits
       its budget.
   * - R6-3
     - The spur row is set by the fundamental from mismatch, so the complementary-phase fault
       fails it at one seed and passes at others.
     - medium
     - An own row for the sideband at twice the reference after trim (replaced as the fault's
       judge by R7-4).
     - The ``spur`` bench's ``sch_h2_trimmed_dbc`` (-68.44 dBc at tt, -80.75 at ss_hot, by
       hand), and its row ``spur_h2`` once the bench enters the sign-off run.
   * - R6-4
     - A phase servo on the divider edges forces 5 ps steps, so the spur bench takes 21 to 32
       CPU-minutes a corner and ran by hand at two corners only.
     - medium
     - Lock phases from short runs with the filter held, then one run of the five codes at
       those phases without a servo.
     - The spur bench's CPU-minutes by stage and its check against a servo run at tt in the
       spur note. It takes 26.69 CPU-minutes at tt against 8, so it is not in the sign-off run
       yet.
   * - R6-5
     - Seed 202 at tt and 6 of 8 cases at ss_cold have no operating point with mismatch, which
       could hide a second stable state.
     - medium
     - Seed one block at a time to find the block, and start the seeded deck from a supply
       ramp.
     - The runs recorded in the spur note.
   * - R6-6
     - The benches import one another, and the README is mostly run history.
     - low
     - Shared code moves into modules below the benches, and histories move to the notes.
     - No bench imports another: the ring's decks are in ``kasro/ringdeck.py`` and the model
       inputs in ``kasro/inputs.py``. The README keeps the IP, its diagram, the results, the two
       commands and the tree, and ``doc/benches.rst`` the other targets.
   * - R6-7
     - The two-run substitute hid the transistor loop's slow tail at ss_hot, ss_cold and
       ff_cold, which drifted 0.18 to 0.50° on the whole deck.
     - high
     - The whole transistor deck at every corner, with C1 preset on the closed-loop lock
       point.
     - The ``loop`` bench runs the whole deck at every corner in the sign-off run, and in the CI
       run of commit 76906d6 it locked at every corner (drift -0.064 to 0.053°). By hand on the
       repaired ring it locked at ss_hot and ss_cold with 26 spare cycles (drift 0.030 and
       0.054°, commit 121d946) and at tt, ff_cold and ff_hot with 46 (drift -0.047, 0.053 and
       -0.064°, commit f9e45c3), as the loop note records.
   * - R7-1
     - A line filter sized by its corner adds its resistor's noise, and ``bias``'s 500 kΩ with
       1 pF on ``ibr``'s gate is the largest single source.
     - high
     - Every line filter is sized by its share of the integrated jitter.
     - The jitter estimate's shares by source at every corner (model bench, doc/jitter.rst),
       which sized the ring's line filters and removed ``bias``'s ``ibr`` filter (doc/ring.rst,
       doc/bias.rst).
   * - R7-2
     - A slow line filter sits inside cold start, the band search and every relock.
     - high
     - The line resistors are shorted while ``en`` is low or ``hold`` is set.
     - The plant of the logic bench carries each parameter set's line time constant
       (``line_tau``, the NMOS line's R·C), and its cases lock within 30 µs with it (logic
       bench in the sign-off run). The ring's ``hold`` drives the bypass switches, and the
       whole-deck loop bench starts every run from a hold with the lines bypassed.
   * - R7-3
     - A selection of twice the reference by R and C can't hold 20 dB over R·C from 0.64 to
       1.44.
     - high
     - ``envdet`` is a synchronous rectifier switched by ``divi`` XOR ``divq``, whose output is
       the magnitude of the product.
     - The ``envdet`` bench's ``sch_ed_fund_rejection_db`` (tones, and a duty-error pulse train
       at 0.2 V) and its row ``ed_fund_rejection`` at every corner.
   * - R7-4
     - The second harmonic after trim catches the complementary-phase fault only through the
       duty error of two seeds.
     - medium
     - The fault is judged on the lock phase, an own row at most 25°, which the spur bench
       finds at every code.
     - The ``spur`` bench's ``sch_lock_phase_max_deg`` (6.82° at tt, 55.88° under the fault, by
       hand). The row ``lock_phase`` and the fault entry wait for the bench to enter the
       sign-off run.
   * - R7-5
     - A ring FoM read at 1 MHz sits in the 1/f³ region at 125 °C.
     - medium
     - The FoM row is taken at 10 MHz, with L(1 MHz) and the 1/f³ corner printed.
     - The ``model`` bench's ``ring_fom_db`` at 10 MHz, ``ring_l1m_dbc`` and
       ``ring_flicker_corner_hz`` at every corner, and the own row ``ring_fom``.
   * - RC-1
     - Found on the built design: at ``ss_hot_rc_low`` bandwidth fell to 5.1 MHz with 2.4 dB
       peaking, as currents following 1/rfac exhausted headroom.
     - high
     - Wider slvt-loaded transconductor pair, slvt detector switches, smaller tails.
     - The ``model`` bench at the crossings.
