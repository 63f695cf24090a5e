Logic bench
===========

The logic bench runs ``kasro_ctrl`` in Icarus Verilog, closed around a plant that stands for the
rest of the synthesiser, and checks itself with cocotb. The plant (``kasro/plant.py``) is
stepped once a reference cycle. It reads the logic's outputs at each rising edge of ``clk`` and
gives back the edges of ``fb_clk`` at their own times inside the cycle, the FD's ``beat`` and,
on each ``q_clk`` strobe, the quantizer's ``qout``. The cases are in ``kasro/logic/cases.py``
and the runner in ``kasro/logic/__init__.py``.

You run the whole bench with::

    taskset -c N python3 -m kasro.bench logic

It takes no corner. It lints the RTL with Verilator, synthesises it in Yosys, runs the reset
testbench in Icarus (``kasro/rtl.py``), and then runs every cocotb case in one Icarus run. Each
case prints every check it makes as it runs, as ``ok`` or ``MISS``. The bench prints one line
per case with its figures, and ends with ``failures``, the number of failed cases plus one for
each of lint, synthesis and reset that found a problem. The run folder is
``build/runs/logic/all`` (or ``$SIGNOFF_DIR``). A missing ``verilator``, ``yosys``, ``iverilog``,
``vvp``, cocotb or RTL source ends the bench with one line naming it and exit code 1. The tools
and cocotb are checked before anything runs.

The plant
---------

Every voltage of the filter is held as a deviation from ``vmid``. Between reference edges the
filter follows the state equations of the sampled loop model (the loop model note, section
"States between reference edges"), discretised with its inputs held over the period. The ring
phase is not taken from the linear model, because the plant must also run far from lock.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Equation
   * - Ring
     - f = s · F(band, vt) + Kvtr · vline, with F interpolated linearly in vt and in
       log f over the band code between the swept bands, and extrapolated from the two
       nearest swept bands outside them. vt is clamped to 0.10 to 0.60 V. s is 1 unless a
       case moves the ring.
   * - Bias lines
     - vline follows vtr − vmid through a first-order lag of time constant ``line_tau``,
       stepped exactly over each reference period. While ``en`` is low or ``hold`` is set
       the lag is shorted and vline equals vtr − vmid, as the ring's line resistors are.
   * - Divider
     - The feedback phase φ advances by f T / N each cycle, with f taken at the mean ``vt``
       of the cycle. ``fb_clk`` rises where φ crosses a whole number and falls half a cycle
       later.
   * - Phase detector
     - The phase error θe = −2π φ at the reference edge, folded into (−π, π], drives the
       detector input as a triangle of slope Kpd and peak Kpd π/2.
   * - Frequency detector
     - ``divi`` and ``divq`` are sampled on the reference edge (``divq`` a quarter cycle
       behind). When the sampled ``divq`` rises, the pump runs for one cycle, sourcing into
       ``vc`` when the sampled ``divi`` is low and sinking when it is high, and only with
       ``fd_en`` set. ``beat`` is the sampled ``divq``.
   * - Hold
     - ``vc`` is tied to ``vmid``, ``vlo`` or ``vhi`` (``hsel`` 0, 1, 2, at 1/2, 2/7 and 5/7
       of ``vdd``), ``vtr`` is parked at ``vmid``, and the pump has no effect.
   * - Envelope and quantizer
     - With ``ed_en`` set, the envelope relaxes toward the reading of the present trim code
       plus half a step, with the slowest closed-loop time constant of the sampled model
       (the one that CALWAIT is sized for). On a ``q_clk`` rise ``qout`` is 1 when the
       envelope lies above ``dac``. With ``ed_en`` low ``qout`` is 0.

The plant refuses ``nsel`` = 3, a ``trim`` that is no thermometer code and a band outside 0 to
31, so a case fails on any of them. Three other quantizer modes replace the readings: ``flat``
(every code reads 7), ``stuck0`` and ``stuck1``.

The lag sits on the trim's share alone, because that is the only input of the filtered lines
that moves while the ring runs. The band code switches capacitance, ``vt`` reaches the stages
without a filter, and ``ibr`` is constant while ``en`` is high. ``hold`` is high from reset
through the band search and every reach check, so every count sees settled lines, and the lag
acts from the release of ``hold``, while ``track`` moves ``vtr``.

Note that the plant has no noise and no mismatch. The readings per trim code are test inputs
that put the minimum at a stated code, not measured ripple.

Parameter sets
--------------

The cases use the sets in ``tests/cases/plant_CORNER.json``. Each names the run it was copied
from: the ``model`` bench at that corner in the whole CI run of commit a398947. From that run
they hold the loop figures (Kpd, detector pole, gm, rout, the filter, Kvco at 8 GHz, Kvtr, and
``track``'s gm and C), ``vdd`` and the 13 swept bands' curves at 21 points from 0.10 to 0.60 V.
The FD pump current comes from the frequency detector note (Results, pump up at 0.35 V).

.. list-table::
   :header-rows: 1

   * - Set
     - Swept bands
     - FD pump (µA)
     - Readings, codes 0 to 4
     - Smallest at code
   * - ``plant_ss_cold``
     - 8 to 23
     - 27.5
     - 11, 8, 5, 3, 6
     - 3
   * - ``plant_tt``
     - 4 to 21
     - 29.2
     - 10, 4, 6, 9, 12
     - 1
   * - ``plant_ff_hot``
     - 4 to 20
     - 31.8
     - 9, 6, 2, 5, 7
     - 2

No set has its smallest reading at code 4, so a calibration that keeps the last code fails
every case that checks the chosen code.

Every set gives ``line_tau``, the larger R·C of the ring's two filtered lines at its corner
(the NMOS line's 20 kΩ and 300 pF with the corner's ``rfac`` and ``cfac``): 6.0 µs at tt and
5.76 µs at ss_cold and ff_hot. A set without ``line_tau``, or with a negative or unreadable
one, is refused.

Lock time for the model bench
-----------------------------

``kasro.logic.model_lock_time(inputs, folder)`` builds a parameter set from the dictionary that
``kasro.inputs.model_inputs`` returns (once the bands of every ratio are swept), with
``line_tau`` read from the ring's netlist at that corner (``kasro.ringdeck.line_time_constant``,
3.84 µs at ff_cold to 8.64 µs at ss_hot), runs the ``lock_time`` case, a cold start at N = 32, and
returns the time from the write of ``en`` to ``locked`` in µs. ``locked`` rises only after
calibration, so this is the lock time of the specification. It raises ``LogicError`` when the
RTL does not lock within 40 µs or the case fails. ``kasro.logic.lock_time_us(parameters,
folder)`` does the same for a set you give. One call takes about 6 s of CPU time. A hand run of
``model_lock_time`` on the ``model`` bench's figures from the CI run of commit a398947 gave
18.72 µs at ss_hot and 20.26 µs at ff_cold (RTL with the plant, commit 59808b2). With the 1 µs
bound in its set, ``python3 -m kasro.bench model --corner tt`` on commit d4c03e8 printed
``lock_time_us = 20.262``, the same as the run without the lag on commit e650b1b, and every
other figure of that bench was unchanged as well.

Cases
-----

Every case starts from reset and first checks that no output is unknown two cycles after
reset is released. A lock is judged by all of these:

- ``locked`` rises within 30 µs of the write, and STATUS reads ``locked`` and ``cal_done``
  without ``lol`` or ``acq_fail``.
- The band driven reaches N·fref between ``vlo`` and ``vhi`` in the plant, and the target lies
  in the middle 60 % of its span within one count.
- The plant is within 100 ppm of N·fref, with its phase error inside ±90°.
- After calibration, RESULT0 and ``trim`` give the code with the smallest reading (``0011``
  when every reading is equal), RESULT1 holds the reading of code 4, ``ed_en`` is low, and
  ``cal_flat`` is set only when every reading is equal.
- A band search starts at band 16 and never steps by more than 8 bands, so it can't wrap.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Case
     - Stimulus
   * - ``cold_start_CORNER_nN``
     - Enable at N = 24, 28 and 32 with each of the three sets (nine cases)
   * - ``dr6_target_sweep_ss_cold``, ``_ff_hot``
     - Five cold starts at N = 32 with the ring slowed by 0, 1/4, 1/2, 3/4 and one band step,
       which raises the target across one band step
   * - ``dr6_override_out_of_reach``
     - BAND override to band 0 at N = 24 (tt), which can't reach 6 GHz. Both time-outs must
       pass and set ``acq_fail``, with ``locked`` low
   * - ``dr7_n32_to_n24_ff_hot``, ``dr7_n24_to_n32_ss_cold``
     - Lock, then write the other N. The new lock is timed from the write
   * - ``dr7_loss_in_band31_ss_cold``
     - The ring is sped up so that 6 GHz lies at 35 % of band 31's span, where band 30 can't
       centre it. After lock in band 31 with ``auto_relock`` the ring is set back, and the
       relock is timed from that step
   * - ``forced_loss_of_lock``
     - Lock at N = 32 (tt) with ``auto_relock``, then slow the ring by 10 %, beyond the reach
       of the band. ``lol`` must rise and the loop must lock again within 30 µs
   * - ``calibration_flat``, ``_stuck0``, ``_stuck1``
     - Every code reads the same, or the quantizer is stuck at 0 or 1: ``cal_flat`` set and
       ``trim`` at ``0011``
   * - ``nsel3_refused``
     - After lock, write CTRL with ``nsel`` = 3 and the other fields unchanged. No output
       moves for 512 cycles and registers 0 to 6 read the same
   * - ``lock_time``
     - Runs only when a parameter set is given (see above)

Results
-------

These figures come from ``python3 -m kasro.bench logic`` on commit c1f651c, with the RTL in
Icarus 13 and cocotb 1.9.2 around the plant, a behavioural view built from schematic figures,
and ``line_tau`` at an earlier bound of 1 µs in every set. With each set's own line time
constant (5.76 to 6.0 µs), the run of commit 000134e passed all 20 cases with the same lock times,
18.21 to 20.26 µs, and a largest line lag of 15199 ppm (``cold_start_ff_hot_n24``). Lint, synthesis (1518 cells, no latch) and the
reset test were clean, and ``failures`` was 0. The bench took 1.24 CPU-minutes on one core. A
lock time runs from the write of ``en`` (or of the new N, or of the ring's step) to ``locked``,
which rises after calibration. The line lag is the largest share of the ring's frequency that
the lag held back in the case, Kvtr times the size of vline − (vtr − vmid), over f.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Lock time (µs)
     - Band
     - Trim code
     - Line lag (ppm)
   * - ``cold_start_ss_cold_n24``
     - pass
     - 18.72
     - 21
     - 3
     - 1104
   * - ``cold_start_ss_cold_n28``
     - pass
     - 18.72
     - 14
     - 3
     - 402
   * - ``cold_start_ss_cold_n32``
     - pass
     - 18.72
     - 8
     - 3
     - 631
   * - ``cold_start_tt_n24``
     - pass
     - 18.72
     - 17
     - 1
     - 1848
   * - ``cold_start_tt_n28``
     - pass
     - 20.26
     - 11
     - 1
     - 347
   * - ``cold_start_tt_n32``
     - pass
     - 20.26
     - 6
     - 1
     - 108
   * - ``cold_start_ff_hot_n24``
     - pass
     - 18.72
     - 14
     - 2
     - 3829
   * - ``cold_start_ff_hot_n28``
     - pass
     - 20.26
     - 9
     - 2
     - 427
   * - ``cold_start_ff_hot_n32``
     - pass
     - 18.72
     - 4
     - 2
     - 813
   * - ``dr6_target_sweep_ss_cold``
     - pass
     - 18.72, 18.72, 20.26, 18.72, 18.72
     - 8, 8, 8, 7, 7
     - 3
     - 908
   * - ``dr6_target_sweep_ff_hot``
     - pass
     - 18.72, 20.26, 20.26, 18.72, 20.26
     - 4, 4, 4, 3, 3
     - 2
     - 1717
   * - ``dr6_override_out_of_reach``
     - pass
     - ``acq_fail`` after 16.90
     - 0
     -
     - 711
   * - ``dr7_n32_to_n24_ff_hot``
     - pass
     - 18.72, then 19.75
     - 4, then 15
     - 2
     - 813
   * - ``dr7_n24_to_n32_ss_cold``
     - pass
     - 18.72, then 18.21
     - 21, then 8
     - 3
     - 1104
   * - ``dr7_loss_in_band31_ss_cold``
     - pass
     - 18.72, then 18.23
     - 31, then 21
     - 3
     - 1104
   * - ``forced_loss_of_lock``
     - pass
     - 20.26, then 18.23
     - 6, then 2
     - 1
     - 676
   * - ``calibration_flat``
     - pass
     - 20.26
     - 6
     - 2
     - 108
   * - ``calibration_stuck0``
     - pass
     - 20.26
     - 6
     - 2
     - 108
   * - ``calibration_stuck1``
     - pass
     - 20.26
     - 6
     - 2
     - 108
   * - ``nsel3_refused``
     - pass
     - 20.26
     - 6
     -
     - 108

Every cold start and relock at the three sets locked within 30 µs, and the lock times, bands
and trim codes are those of the earlier run on commit 1166dd8, which had no lag. The lag held
back up to 3829 ppm of the ring's frequency (``cold_start_ff_hot_n24``), far more than the
100 ppm of the lock check, and the loop took it up through ``vt``, so every lock check still
passed.

The lock times take two values, 18.72 and 20.26 µs, because the acquisition and calibration
take the same time at every corner and the reach check either keeps the band or moves it
once (two counts of 192 cycles, 1.54 µs). Both lie within the 24.1 µs of the lock-time
budget.

Planted fault
-------------

With ``tests/faults/cal_keeps_last.patch`` applied to a copy of commit 0feef40 (calibration
keeps the code of the last reading), the bench printed ``failures = 15``. Every case that checks
the chosen code against unequal readings failed with trim code 4 and ``trim`` at ``1111``: the
nine cold starts, both DR-6 target sweeps, both DR-7 changes of N, the loss in band 31 and the
forced loss of lock. The flat and stuck calibration cases still passed, because they expect
code 2 whatever the readings.

Bench history
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``dr7_loss_in_band31_ss_cold`` locked in band 30, not 31
     - The ring was scaled so that 6 GHz sat at ``vmid`` in band 31, which also leaves it at
       24 % of band 30's span. The search stopped at band 30, and the reach check rightly
       kept it.
     - The target is placed at 35 % of band 31's span, which puts it at about 13 % of band
       30's, outside the middle 60 %.
   * - ``forced_loss_of_lock`` never saw ``lol``
     - A ring 5 % slower is still inside band 6's reach at tt, because about 0.18 V more
       ``vt`` covers 0.4 GHz at 2.2 GHz/V, so the loop followed the step without a beat edge.
     - The ring is slowed by 10 %, and the case first checks that the band can't reach the
       target any more.
   * - The plant refused the ss_hot set built from the ``model`` run
     - The fitted curves of bands 2 and 3 flatten near 0.6 V and fall by 2 MHz over the last
       step, and the plant required every step to rise.
     - The plant requires only that each curve ends above where it starts. A fall at the top
       of the sweep is kept as measured.
