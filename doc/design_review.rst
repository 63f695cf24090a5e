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
     - ``tests/test_loopfilter.py`` (a type-II loop with ζ = 0.707 peaks 2.1 dB, its -3 dB
       point and the placement). The model's bandwidth and peaking rows are not built yet.
   * - DR-2
     - Ideal bank capacitors scale with cfac, so at both ff corners the lowest band runs
       about 12 % fast and the range row fails near 6.7 GHz.
     - high
     - The bank is made of switched FinFET capacitors. The tt range is sized from the ss and
       ff ring runs with 5 % margin, and the ring bench reports any ideal capacitance left
       in the ring.
     - The ``ring`` bench at every corner (``ideal_cap_ff``, range rows). The crossings run
       is not built yet.
   * - DR-3
     - A binary bank steps 4 % between the fastest bands, more than a 3.7 % band span, so
       the top pairs do not overlap at all.
     - high
     - Each band tunes by at least 1.35 times the bank's largest step at every corner, and
       the overlap row covers all 31 pairs.
     - The ``ring`` bench printing the smallest of all 31 overlaps at every corner. The band
       search case in the logic bench is not built yet.
   * - DR-4
     - A square reference through the RC-CR split gives 38.5° of spacing in place of 90°, so
       ripple no longer cancels.
     - medium
     - The reference is a sine (0.2 to 0.7 V peak to peak from 50 Ω), and a square clock
       needs an external low-pass. The reference duty error is held under 2 %.
     - ``benches/tb_refiq.sp`` at tt prints the I/Q spacing and duty error. The ``spur``
       bench is not built yet.
   * - DR-5
     - The path from a ring edge to the retimer (90 to 145 ps) falls into the setup and hold
       zones of 125 to 167 ps ring periods at some ratio and corner, and one slip is 11 to
       15° of I/Q error.
     - medium
     - A pair clocked by ``ck2`` retimes first, so the ring-clocked pair sees one TSPC delay
       and one clock-to-output, with 20 ps of setup and hold margin.
     - ``benches/tb_divider.sp`` prints the margins at tt for N = 24, 28 and 32. The
       ``divider`` bench at every corner is not built yet.
   * - DR-6
     - The band chosen at ``vmid`` can leave the target 13 mV inside the window, and an
       acquisition that never locks has no time-out, so ``locked`` and ``lol`` both stay low.
     - high
     - A reach check at ``vlo`` and ``vhi`` moves at most twice toward the target, and
       acquisition times out after 2048 cycles and then sets ``acq_fail``.
     - Not covered yet: the cocotb cases come with the logic.
   * - DR-7
     - A restarted band search starts from the current band and wraps past band 0 to
       band 31 (13.3 GHz), so the loop never locks.
     - high
     - Every entry to the band search sets ``hold`` and band 16, and the band arithmetic
       saturates at 0 and 31.
     - Not covered yet: the three cocotb cases come with the logic.
   * - DR-8
     - One bench holding the mismatch sweep, the ring map and the impulse sensitivity needs
       about 48 CPU-minutes a corner, and every planted fault reruns it.
     - medium
     - Separate ``ring``, ``divider``, ``spur``, ``model`` and ``loop`` benches, a reduced
       deck for the mismatch seeds, faults aimed at short benches, and the tt loop run always
       on transistors.
     - The ``ring`` and ``loop`` benches print their CPU-minutes in the CI log. The other
       benches are not built yet.
   * - DR-9
     - A locked ``vt`` 13 mV from the window's edge leaves the window after a step of 2 to
       3°, so the agreement row would compare with an extrapolated model.
     - medium
     - The loop run presets the band and ``vt`` within 50 mV of the window's centre and
       starts 10° off. The ring is characterised from 0.10 to 0.60 V.
     - The ``loop`` bench's preset. The sweep of 5°, 10° and 20° steps is not built yet.
   * - DR-10
     - At 125 °C, 0.665 V and an 8 MHz bandwidth the ring's jitter share is 1.9 ps, or
       2.5 ps with a 3 MHz flicker corner, not the 1.0 ps budgeted.
     - medium
     - The ring gets 5 mW at tt, and its noise is measured at ss_hot and ss_cold.
     - Not covered yet: the ring's noise runs and the model come later.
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
       at every corner (``en`` low, 0.2 V peak-to-peak sine). The logic's start-up from reset
       is not built yet.
