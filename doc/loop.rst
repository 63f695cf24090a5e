Closed loop
===========

``blocks/kasro.sp`` joins the fourteen leaf blocks into the synthesiser. Every net between
two blocks carries the same ``{cw}`` wire load as the nets inside them, and nothing but the
blocks' own devices stands between them. The loop locks with ``refi`` aligned to ``divi``.
A later reference edge (``divi`` early) gives a negative phase error and slows the ring.

Loop filter
-----------

The filter is placed from the gains that the ``model`` bench measures at tt, by the rule of
review finding DR-1. The crossover is 8.5 MHz, the zero sits at an eighth of it and the third
pole at eight times it. C2 adds a ripple pole at sixteen times the crossover. It was placed
again when the new bias block and ring moved the tt gains.

.. list-table::
   :header-rows: 1

   * - Input
     - Value at tt
     - Run
   * - Kpd, with the bias block's tails and the ``tia`` load
     - 0.168 V/rad
     - ``model`` bench at tt (schematic)
   * - gm
     - 189 uS
     - ``model`` bench at tt (schematic)
   * - Kvco, 8 GHz band (band 6) at 0.345 V
     - 2.20 GHz/V
     - ``model`` bench at tt (schematic)
   * - Detector output pole
     - 293 MHz
     - ``model`` bench at tt (schematic)
   * - Transconductor output resistance
     - 1.375 MOhm
     - ``model`` bench at tt (schematic)

``python3 -m kasro.loopfilter --kpd 0.1679 --gm 189.14e-6 --kvco 2.198e9 --pd-pole 293e6
--rout 1.375e6`` gives R1 = 3.90 kOhm, C1 = 38.4 pF, C2 = 300 fF, R3 = 10 kOhm and
C3 = 234 fF, and with them 12.4 MHz and 0.85 dB of peaking in the continuous-time loop. The
sampled model, which the specification's rows use, gives 12.7 to 14.8 MHz and 1.01 dB at tt
over N and the lock points (see the model's note).

Lock bench
----------

The ``loop`` bench closes the loop at one corner from a known reference phase step and judges
whether the phase error has settled. Sign-off runs it as ``signoff sim signoff/kasro.toml loop
--corner C``, and you can run it by hand with ``python3 -m kasro.bench loop --corner C``.

The bench first sweeps the ring alone, with the ring bench's deck, and searches for the slowest
band still above 8 GHz at the window's centre (0.35 V). The bank adds equal capacitors, so the
period at the centre is close to linear in the band code, and the search interpolates on it
between the codes that still bracket the target. Of that band and the next slower one, it keeps
the band whose 8 GHz point lies nearer the centre, and that point is the lock point. A lock
point more than 50 mV from the centre is printed as a note.

The loop starts with ``hold`` asserted for 3.25 reference cycles, so ``vc`` and ``vt`` sit at
``vmid`` while the reference splitter, the detector and the dividers settle. C1 is preset so
that the filter lands at the quiet start (below) when ``hold`` is released. During the hold C1 decays toward
``vmid`` through R1, and at the release it shares its charge with C2 and C3. The bench reads R1,
C1, C2, R3 and C3 from the ``lpf`` block in the netlist and scales them by the corner's ``rfac``
and ``cfac``. ``vtr`` starts at ``vdd``/2, where the hold parks it.

Every run of the loop starts the ring and the dividers in the same state. A start run of 1 ns
begins with the ring's three stage nodes at set levels (``n1`` and ``n3`` low, ``n2`` high) and
writes the state of every node where it ends. At ff_hot the solver finds no operating point
with those levels set, so there the ring starts from its balance point, pulled off it by a
40 µA current drawn from ``n1`` for 25 ps. Each later run takes that state for every node of
the loop except ``refiq`` and its outputs, the filter and ``vtr``, which get their own start. The
operating point then no longer decides where the ring starts. At ff_cold the solver finds the
deck's operating point only by gmin stepping, and before this start the ring came out of it at
another phase in each run.

Three preset runs then find the phase of ``divi``, the voltage on C1 at the release, and the lock
point. Each run reads the lock point first from the ring's rate in the last cycle of the hold,
moved to 8 GHz along the sweep's curve, because the whole deck's loads and ``vtr`` put it a few
mV from the sweep's. ``vtr`` still creeps in that cycle, by 0.2 mV at ss_cold, so the rate is
first moved to ``vtr``'s value at the release along the ring's ``vtr`` gain from the model's
inputs.

The hold's reading is not where the closed loop locks. So the last preset run closes the loop
for 8 reference cycles after the release, and the bench reads the lock point that the closed loop
holds (``closed_lock_point``). In each reference cycle from the second on, the ring's mean rate,
counted between its interpolated edges, and the mean of ``vt`` give one point of the ring's curve
as it runs in the loop, with the ripple and the loads of lock. The gain at the lock point carries
that point to 8 GHz. ``vtr`` is taken back along its gain to where it stood 1 ns after the
release, so that the slow ramp of ``track``, which the model carries, stays out of the reading.
The gap between the closed loop's lock point and the hold's reading is printed as
``sch_probe_lock_gap_mv``, and every later aim adds it to the hold's reading of that run.

While ``hold`` ties ``vc`` to ``vmid``, the transconductor's current for the phase error in the
hold flows into the bias ladder, and the hold switch of ``track`` carries part of the ladder's
shift onto ``vtr``, so a run started far from the step reads a lock point several mV off. C1's
current in the hold flows into the same ladder, so C1's start pulls the lock point too, by -0.11
to -0.75 mV a mV in the runs of commit ff0a158 (-0.34 at tt). The first preset run starts with no
shift and the later ones already shifted. Each moves C1's start by the gap between where C1
landed and where the aim needs it. The gap moves by R1's decay over the hold less that pull,
taken as -0.35 mV a mV, until the last two runs both started within 30 degrees of the step, and
then along their secant. The reference is delayed so that the error at the first reference edge
after the release equals the step.

The settling run takes the last corrections as well, and it is made in two parts. Its hold runs
alone and stops at the release, where every node's voltage is written. The bench reads the lock
point from that hold, adds the gap, and sets C1 so that the filter's charge lands at the quiet
start from it (``sch_c1_set_mv`` is C1's move). The run then goes on from the written state, with
its time counted from the release, and the bench joins the two parts on one time scale. The
presets alone left the filter 0.57 mV from its aim at ff_cold, because the settling run's own
hold read the lock point 0.5 mV below the last preset's.

The filter does not start at the lock point. A phase step from the lock point puts part of
itself into the loop's slowest mode, the R1-C1 mode with a time constant of about 129 ns at tt,
and at tt that part is about a fifth of the step, so the drift part of the settled test passes
only 89 reference cycles after the release. The model gives the filter voltage, counted from the
lock point, from which the step leaves that mode still (``quiet_start_v``). That start is -3.2
mV for the +10 degree step at tt, and from it the model passes the settled test after 33 cycles
(model with schematic inputs, loop bench at tt in the CI run of commit ff0a158).
The preset runs aim the filter there, and the bench prints the aim (``model_start_mv``) and
where the filter landed (``sch_start_mv``). The slow mode is still
exercised by the model, which sets the bandwidth, peaking and calibration-wait rows, and by any
error in the landing, which the drift part then sees.

The step defaults to 10 degrees toward the window's centre. A positive error (``divi`` late)
speeds the ring and first raises ``vt``, so the step is +10 degrees when the lock point lies
below 0.35 V and -10 degrees otherwise. You set another with ``--step`` (degrees, sign included),
for example ``python3 -m kasro.bench loop --corner tt --step -20``.

Settled test
------------

The test is made over the last 20 reference cycles of the run. The bench prints each part as a
figure (``sch_`` and the part).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Part
     - Passes when
   * - ``final_ok``
     - Every error of the last 20 cycles lies within 5 % of the step of their mean.
   * - ``drift_ok``
     - A line fitted to those 20 errors moves by less than 1 % of the step across them.
   * - ``count_ok``
     - The ring makes 32 cycles, to the nearest whole cycle, in each of those 20 reference
       cycles.
   * - ``window_ok``
     - ``vt`` stays within 0.20 to 0.50 V from the release to the end of the run.

The loop counts as settled (``locked``) only when all four pass. The drift part catches a slow
tail that the 5 % band misses. For example, 2 degrees left on a pole of 32 reference cycles
spreads only 0.07 degree over the last 20 cycles, but drifts by 0.14 degree. In lock a ring
edge can sit within a few picoseconds of a ``refi`` edge, where a whole count would trade a
cycle between neighbouring reference cycles on a picosecond of jitter. The ring's phase is
therefore interpolated between its edges at every ``refi`` edge, and the count is the
difference. A ring at half rate reads 16, and an extra edge reads 33. When the count fails,
the phase parts are not read and fail too, because a ring at the wrong rate leaves the
``divi`` edges unpaired. A reference edge with no ``divi`` edge within half a period stops the
bench with an error, because a skipped edge would pair the later errors with the wrong edges.

Runs at each corner
-------------------

Every corner runs the whole transistor deck, 617 FinFETs with every leaf block, at steps of at
most 2.5 ps. A run that ngspice stops with "Timestep too small" is made again from the start run
at 2 ps, and then at 1.6 ps.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Run
     - Length
     - Figures
   * - Start run
     - 1 ns from the operating point, ring nodes set (at ff_hot, kicked from balance)
     - none
   * - ``refiq`` warm-up, before each run below
     - 40 reference cycles of ``refiq`` alone
     - none
   * - Preset runs 1 and 2
     - The hold and 1.5 reference cycles
     - Phase, C1 and the hold's lock point
   * - Preset run 3
     - The hold and 9.5 reference cycles
     - ``sch_probe_lock_gap_mv``, ``sch_probe_vtr_step_mv``
   * - Settling run, hold
     - The hold, ending at the release
     - The lock point and C1's setting
   * - Settling run from the release
     - The cycles that the model sizes, at most 110
     - ``locked``, ``sch_locked``, the four parts, ``step_error_pct``, ``sch_power_mw``

The settling run lasts 46 reference cycles beyond the point from which the model's response
at that corner passes the settled test with the filter landed 0.5 mV either side of the quiet
start, and at most 110 cycles after the release. ``model_settle_cycles`` is the model's figure
from the quiet start itself. A model that is too optimistic therefore ends the run early and
fails the test, and never passes a run that has not settled. The model's inputs in this bench
come from the same runs as in the model bench, except that the detector runs at 0.7 V peak to
peak alone and the ring's band is not swept twice. ``locked`` is ``sch_locked``.

After the settling run the bench reads the closed loop's lock point again, over the run's first
8 cycles after the release (``sch_closed_lock_v``) and over its last 20 (through
``sch_late_lock_gap_mv``), each against the aim (``sch_vt_aim_lock_v``). ``sch_lock_gap_mv`` is
the first of the two. ``sch_c1_above_vt_end_mv`` is C1's mean voltage above ``vt`` over the
run's last reference cycle, which is where a slow tail of the R1-C1 mode shows.

``step_error_pct`` compares the settling run's error with the model's response to the same
step, from the model's inputs (``model_inputs`` of the model bench) measured at the same corner
and band, which took 1.7 CPU-minutes at ss_hot. The loop starts to correct at the release, a
fraction of a cycle before the first ``refi`` edge, so the model's step is placed on the
release and its response is read between its cycles at the run's edge times. The model's step
is sized so that it gives the run's first error there, and both responses are taken from their
own final value, because the run settles to the detector's static offset. The model's filter
starts where the run's filter was at the release, each of C1, C2 and C3 counted from the aimed
lock point, because the hold leaves C2 and C3 up to 29 mV from the lock point (ss_hot) while C1
is preset, and ``track`` is driven from that lock point. The bench also writes
``phase_error.csv`` and ``step_response.csv`` into its run folder.

The loop bench no longer runs the behavioural views in ``behav/``, and the bench entry has no ``--behav`` option.

Step sweep
----------

Review finding DR-9 asks how ``step_error_pct`` moves with the step. You run the bench with
``--step`` at 5, 10 and 20 degrees each way at one corner. These six runs are kept out of CI.

Results
-------

Every figure here is from the schematic. Each comes from the ``loop`` bench run by hand as
``python3 -m kasro.bench loop --corner C`` on one core, with every leaf block on transistors
(602 FinFETs), on the commit named above its table. The figures before the change are those of
review finding R6-7, from hand runs of commit 9826596 on the whole deck with the two-run substitute
switched off. The CPU-minutes were taken with other benches running on the machine.

Every corner on the mended detector and transconductor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are on commit 5ec886a, whose detector runs 12.5 uA tails on 11.5 kOhm with slvt
switches and whose transconductor has a 32-fin pair with slvt loads (``doc/detector.rst``), with
46 spare cycles. The five corners ran at the same time, beside three other simulations, so the
CPU-minutes are higher than in a run alone. Every corner locked, and ``step_error_pct`` is
within the 20 of the row at every corner. In the CI run of commit 2d51ab2 the same bench took
33.7, 35.3, 34.5, 42.8 and 34.2 CPU-minutes at tt, ss_hot, ss_cold, ff_cold and ff_hot, and
repeated ``locked``, the drift, ``step_error_pct`` and the power below to their printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Band, lock point from the sweep (V)
     - 6, 0.3579
     - 4, 0.3588
     - 9, 0.3840
     - 7, 0.3002
     - 4, 0.3305
   * - Gap read in closed loop by the last preset run (mV)
     - +0.879
     - +0.395
     - +0.833
     - -5.383
     - -3.546
   * - Filter start from the aim, model and landed (mV)
     - 3.079, 3.079
     - 2.509, 2.509
     - 2.974, 2.974
     - -5.687, -5.687
     - -4.882, -4.882
   * - Model's settling from the quiet start, and the run, in cycles after the release
     - 30, 83
     - 39, 87
     - 30, 83
     - 34, 85
     - 34, 83
   * - Start and final error (degrees)
     - -10.06, 0.14
     - -10.02, 0.32
     - -10.10, -0.09
     - 10.76, -0.53
     - 10.24, 0.28
   * - Fitted drift over the last 20 cycles (degrees, at most 0.1)
     - -0.063
     - 0.001
     - 0.025
     - 0.051
     - -0.030
   * - Closed loop's lock point from the aim, first 8 and last 20 cycles (mV)
     - 0.04, 0.07
     - 0.01, 0.19
     - -0.01, -0.03
     - -0.32, -2.37
     - -0.16, -2.49
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``step_error_pct``
     - 7.50
     - 4.79
     - 7.90
     - 14.81
     - 8.42
   * - Supply power (mW)
     - 2.76
     - 2.15
     - 2.30
     - 3.67
     - 3.70
   * - CPU-minutes of the bench
     - 62.8
     - 63.6
     - 62.6
     - 75.7
     - 63.4
   * - Largest step (ps)
     - 2.5
     - 2.5
     - 2.5
     - 2
     - 2.5

Every corner on the repaired ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are on the ring in the tree (617 FinFETs in the deck), on commit 121d946, with the
start run's kick of commit b94b967 at ff_hot, and with 26 spare cycles. C1 is set at the release
for the lock point that the settling run's own hold reads, plus the gap that the last preset run
read in closed loop (``sch_probe_lock_gap_mv``), so the preset lands C1 on a lock point found
from a short closed-loop run on transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Band, lock point from the sweep (V)
     - 6, 0.3579
     - 4, 0.3588
     - 9, 0.3840
     - 7, 0.3002
     - 4, 0.3305
   * - Gap read in closed loop by the last preset run (mV)
     - +0.889
     - -0.344
     - +0.858
     - -5.387
     - -3.545
   * - Run length after the release (reference cycles)
     - 61
     - 67
     - 68
     - 66
     - 66
   * - Start and final error (degrees)
     - -10.06, 0.14
     - -9.96, -1.05
     - -10.10, -0.31
     - 10.75, -0.63
     - 10.24, 0.25
   * - Fitted drift over the last 20 cycles (degrees, at most 0.1)
     - -0.116
     - 0.030
     - 0.054
     - 0.098
     - -0.119
   * - ``locked``
     - 0
     - 1
     - 1
     - 1
     - 0
   * - ``step_error_pct``
     - 6.24
     - 3.78
     - 4.72
     - 12.50
     - 7.37
   * - Supply power (mW)
     - 2.79
     - 2.19
     - 2.33
     - 3.70
     - 3.72
   * - CPU-minutes of the bench
     - 41.3
     - 42.6
     - 43.3
     - 50.9
     - 40.4
   * - Largest step (ps)
     - 2.5
     - 2.5
     - 2.5
     - 2
     - 2.5

Against review finding R6-7's whole-deck runs with the substitute switched off (0.18 at ss_hot,
0.49 at ss_cold and 0.50 degree at ff_cold, on the ring before its repair), ss_hot and ss_cold
now pass with a third and a ninth of that drift. At tt and ff_hot the error still fell along the
R1-C1 tail at the end, about 0.006 degree a cycle, decaying over about 28 cycles at tt and 34 at
ff_hot, against a model that had settled. A longer run outlasts it, and the bench now runs 46
spare cycles. With them tt, ff_cold and ff_hot ran again on commit f9e45c3 (schematic), each
with 81 to 86 cycles after the release. ss_hot and ss_cold, which passed with 26, were not run
by hand with 46; the sign-off run gives their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
     - ff_hot
   * - Run length after the release (reference cycles)
     - 81
     - 86
     - 86
   * - Start and final error (degrees)
     - -10.06, 0.05
     - 10.75, -0.68
     - 10.24, 0.14
   * - Fitted drift over the last 20 cycles, with 26 spare cycles and with 46 (degrees)
     - -0.116, -0.047
     - 0.098, 0.053
     - -0.119, -0.064
   * - ``locked``
     - 1
     - 1
     - 1
   * - ``step_error_pct``
     - 5.57
     - 11.88
     - 7.95
   * - Supply power (mW)
     - 2.79
     - 3.70
     - 3.72
   * - CPU-minutes of the bench
     - 39.3
     - 49.7
     - 41.8

In the whole CI run of commit 76906d6 every corner locked with 46 spare cycles. The error
drifted -0.047 degree at tt, 0.028 at ss_hot, 0.029 at ss_cold, 0.053 at ff_cold and -0.064 at
ff_hot over the last 20 cycles, ``step_error_pct`` read 3.50 to 11.88, and the bench took 38.3
to 52.0 CPU-minutes a corner (schematic).

At ff_cold the start run now finds no operating point with the ring's levels set, so it starts
the ring with the kick, and the last preset read a gap of -7.03 mV where the run with
``ck`` started low read -5.39 mV.

C1 set at the release
~~~~~~~~~~~~~~~~~~~~~

In these runs the settling run sets C1 at the release. ff_cold ran on commit 8d90757, whose
second preset run reads the gap, and ss_hot on commit 5bf91fc, whose last preset run reads it.
Both are on the ring before its repair. tt ran on commit 1273c28, which merges the repaired ring
of the ``ring-ready`` tag (hold port and filtered bias lines) into commit 5bf91fc. ff_hot gave no
figure, because its start run found no operating point (Design failures), and the ss_cold run with C1 set at the release was stopped after its
hold, to free the core, when it had moved C1 by only -0.012 mV (commit 8d90757). It would have
repeated the first round's run (below) almost exactly, because every run is deterministic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold
     - ss_hot
     - tt, repaired ring
   * - Band, lock point from the sweep (V)
     - 8, 0.3773
     - 4, 0.3951
     - 6, 0.3554
   * - Lock point read in the settling run's hold, and aimed (V)
     - 0.3666, 0.3670
     - 0.3864, 0.3863
     - 0.3504, 0.3511
   * - Gap read by the probe preset run (mV)
     - +0.315
     - -0.061
     - +0.667
   * - C1 moved at the release (mV)
     - -0.581
     - +0.014
     - +0.008
   * - Filter start from the aim, model and landed (mV)
     - 5.008, 5.008
     - 3.439, 3.439
     - 3.091, 3.091
   * - Model's settling from the quiet start, and the run, in cycles after the release
     - 35, 46
     - 43, 53
     - 33, 41
   * - Start and final error (degrees)
     - -9.99, -0.58
     - -9.99, -1.40
     - -10.04, 0.25
   * - Fitted drift over the last 20 cycles, before and now (degrees, at most 0.1)
     - 0.50, 0.1059
     - 0.18, 0.2118
     - none, -0.1206
   * - Closed loop's lock point from the aim, first 8 and last 20 cycles (mV)
     - -0.47, -0.42
     - -0.01, -0.18
     - 0.04, 0.39
   * - C1 above ``vt`` at the end (mV)
     - 0.03
     - 1.24
     - -0.14
   * - ``beat`` edges after the release
     - 0
     - 0
     - 0
   * - ``locked``
     - 0
     - 0
     - 0
   * - ``step_error_pct``, before and now
     - 7.9, 10.62
     - 3.1, 3.64
     - none, 7.14
   * - Supply power (mW)
     - 3.63
     - 2.03
     - 2.79
   * - CPU-minutes of the bench, and of its transistor runs
     - 39.3, 38.2
     - 33.2, 32.1
     - 30.7, 29.7
   * - Largest step (ps)
     - 2
     - 2.5
     - 2.5

No corner met the drift part yet, while the count, window and final parts passed at every corner
that ran. On the repaired ring the hold shorts the line resistors, and at tt the closed loop held
0.67 mV above the hold's reading in the last preset run. The settling run, aimed with that gap,
held within 0.04 mV of its aim over its first 8 cycles.

Longer runs on the repaired ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two runs were made from copies of commit 49c8142 with ``SPARE_CYCLES`` raised from 6 to 26, so
that the settling run goes 20 reference cycles past the model's estimate, on the repaired ring
(``python3 -m kasro.bench loop --corner C``, schematic).

At tt the run of 61 cycles after the release locked: drift -0.091 degree over the last 20 cycles
against 0.1, final error 0.113 degree, the ring counting 32 in every cycle, ``vt`` from 0.336 to
0.352 V, ``step_error_pct`` 6.13, 2.79 mW, and 37.86 CPU-minutes. The closed loop's lock point
sat 0.041 mV from the aim over the first 8 cycles and 0.199 mV over the last 20, and C1 ended
0.078 mV above ``vt``. The same deck from the 41-cycle run drifted -0.121 degree, so the tail
that failed it is the slow R1-C1 decay, which the longer run outlasts with 0.009 degree to spare.

At ss_hot the run stopped before its first preset run could be read: "the reference edge at
15.616 ns has no feedback edge within half a period". The band was 4 at 0.3066 V, 43 mV below the
window's centre, with 2.00 GHz/V. Its cause is not found yet.

C1 aimed by the preset runs alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs, on commit 9cf36bd, aimed C1 at the closed loop's lock point through the preset runs
alone, with the second preset run reading the gap. Both failed the drift part. At ff_cold the
settling run's own hold read the lock point 0.5 mV below the last preset's, so the filter landed
0.57 mV from its aim, and the closed loop then held 0.47 mV below the aim. At ss_cold the filter
landed within 0.012 mV of its aim, and the error stayed at -0.466 degree from 22 to 34 cycles
after the release. It then stepped by +0.03 degree at 35 cycles and by +0.02 degree at 48 cycles,
each time with a one-cycle slowing of the ring worth 0.16 mV of ``vt`` and a 0.1 uA change in
the supply current, while ``divi`` sat 4 to 5 ps before ``refi``. Those steps make up most of the
0.104 degree of drift. Their cause is not found yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_cold
   * - Band, lock point from the sweep (V)
     - 9, 0.3656
     - 8, 0.3773
   * - Lock point read in the settling run's hold, and aimed (V)
     - 0.3581, 0.3582
     - 0.3666, 0.3670
   * - Gap read by the second preset run (mV)
     - +0.074
     - +0.315
   * - Filter start from the aim, model and landed (mV)
     - 3.179, 3.191
     - 5.008, 5.581
   * - Model's settling from the quiet start, and the run, in cycles after the release
     - 38, 51
     - 35, 46
   * - Start and final error (degrees)
     - -9.93, -0.42
     - -10.01, -0.66
   * - Fitted drift over the last 20 cycles, before and now (degrees, at most 0.1)
     - 0.49, 0.104
     - 0.50, 0.167
   * - Closed loop's lock point from the aim, first 8 and last 20 cycles (mV)
     - -0.08, -0.32
     - -0.47, -0.43
   * - C1 above ``vt`` at the end, before and now (mV)
     - 1 to 2, 0.37
     - 1 to 2, 0.10
   * - ``locked``
     - 0
     - 0
   * - ``step_error_pct``, before and now
     - 10.0, 4.40
     - 7.9, 10.56
   * - Supply power (mW)
     - 2.15
     - 3.63
   * - CPU-minutes of the bench, and of its transistor runs
     - 35.1, 33.7
     - 40.2, 38.8
   * - Largest step (ps)
     - 2.5
     - 2

Whole-deck bench
----------------

The two-run substitute at ss_hot, ss_cold, ff_cold and ff_hot hid the transistor loop's slow
tail (review finding R6-7). The bench now runs the whole transistor deck at every corner. It
differs from the bench with the substitute in three ways:

* A 1 ns start run begins with the ring's nodes at fixed levels, and every later run starts the
  ring and dividers from its saved state, so the presets no longer depend on how the operating
  point was found. At ff_cold they now converge (+81.17, +6.00 and -12.69 degrees against the
  -10 aimed), where they read -57.99, -0.56 and -14.21 before.
* The last preset run closes the loop for 8 cycles and reads the closed loop's own lock point,
  and the settling run stops at the release, sets C1 for the lock point that its own hold reads
  plus that gap, and goes on from every node's state (``simulate(..., state=True)``).
* The substitute, the behavioural views' fitting and ``--behav`` are gone.

Each run below is ``python3 -m kasro.bench loop --corner C`` on the schematic, on the ring
before its repair except where the table says so, with 6 spare cycles. The runs on the ring in
the tree are under Results.

.. list-table::
   :header-rows: 1

   * - Corner, commit
     - Drift over the last 20 cycles, before and with the whole-deck bench (degrees, at most 0.1)
     - ``step_error_pct``, before and now
     - Lock point gap, first 8 and last 20 cycles (mV)
     - CPU-minutes
   * - ss_cold, 9cf36bd
     - 0.49, 0.104
     - 10.0, 4.40
     - -0.08, -0.32
     - 35.1
   * - ff_cold, 8d90757
     - 0.50, 0.106
     - 7.9, 10.62
     - -0.47, -0.42
     - 39.3
   * - ss_hot, 5bf91fc
     - 0.18, 0.212
     - 3.1, 3.64
     - -0.01, -0.18
     - 33.2
   * - tt, repaired ring, 1273c28
     - none, -0.121
     - none, 7.14
     - +0.04, +0.39
     - 30.7

The drifts before are those of review finding R6-7, on whole-deck runs with the substitute
switched off. Every run passed the count, window and final parts of the settled test and failed
the drift part. At ss_cold the error stepped by +0.03 and +0.02 degree every 13 to 14 cycles for
a cause not found yet. At ss_hot the filter landed on its aim, but C1 still sat 1.24 mV above
``vt`` at the end, so the model's settling estimate is too short there. At tt the R1-C1 tail
decayed from a 0.29 degree overshoot about 0.009 degree a cycle when the run ended. At ff_hot
the start run found no operating point at 2.5, 2 and 1.6 ps steps, so that corner gave no figure.

Design failures
---------------

The loop was first closed with every block on transistors except ``refiq`` and ``fd``, whose
files did not exist yet, on the behavioural views in ``behav/analog.sp``. Each failure met on
the way is listed below with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The operating point failed (timestep too small, every node NaN).
     - The dynamic latches of the dividers and of ``fd`` leave nodes with no DC path.
     - ``rshunt=1e9`` in the simulator options of the sign-off configuration, which puts
       1 GOhm from every node to ground.
   * - The bench found no ``divi`` vector.
     - ``divi`` is a port of the top level, so the deck names it at the top, not inside it.
     - The bench probes ``v(divi)``.
   * - The first closed-loop run started 106 degrees off, not 10.
     - The bench took a positive SIN phase as a delay. It advances the reference.
     - The shift is the wanted error less the measured one.
   * - The power reading failed at the end of the run.
     - The averaging window ended at the nominal stop time, a rounding step past the last
       time point.
     - The window ends at the last time point.
   * - With ``refiq`` on transistors the loop did not lock. The phase error ran away at
       1.5 degrees a cycle.
     - ``refiq`` gave Q from the high-pass branch, 90 degrees ahead of I, while the divider's
       Q lags its I, so the complementary mixer cancelled the primary mixer's output.
     - ``refiq`` takes I from the high-pass and Q from the low-pass branch.
   * - The loop started 19 degrees off, not 10.
     - The reference was shifted by its SIN phase, so the input coupling started from a
       charge that depended on the shift.
     - The reference is shifted by delaying its start.
   * - The first loop's bench read runs as locked that had not settled. An error ramping
       0.045 degree a cycle passed, and the tt run was called settled 218 ns after the release,
       near 310 ns by the slow pole (review finding R3-1).
     - Lock only asked that the last 20 errors stay within 0.5 degree of their mean. Count and
       ``vt`` were not checked.
     - The settled test above, with its pytest cases (slow tail, ramp, halving divider).
   * - A divider at half rate read as locked (R3-5).
     - The phase reader skipped reference edges with no ``divi`` edge near them, and paired
       the later errors with the wrong edges.
     - The reader raises on such an edge and returns the edge times with the errors.
   * - At ss_hot and ss_cold 84 cycles ended before the error settled.
     - ``vt`` was preset at ``vmid``, 55 and 67 mV below the lock point, so the loop also had to
       pull in about 100 MHz.
     - C1 is preset for the lock point that the ring's curve gives.
   * - Hand runs of the bench at corners other than tt ran the loop with the tt models.
     - The loop runs did not pass the corner to the runner, which then wrote a tt header.
       Sign-off sets the header itself, so its runs were not affected.
     - Every run of the bench names its corner.
   * - ngspice 45 rejected the behavioural ring (internal check of the parse tree) once the
       trim term was added.
     - The term was appended to the long band expression.
     - The trim term has its own source.
   * - The count read 31 ring cycles in the first cycle after the release, in the settling
       run and in the check run.
     - With the error near 10 degrees a ring edge sat on the ``refi`` edge, and while the loop
       corrects, the ring's edges slide across it.
     - The ring's phase is interpolated between its edges, and the count is its difference
       from one ``refi`` edge to the next.
   * - The behavioural run at ss_hot started 8.5 degrees off, not 10, and the check run 9.8
       degrees off, not 4.
     - The ring gains phase while ``vt`` moves from ``vmid`` to the lock point after the
       release, and the first preset run's own error (77 degrees) drove the transconductor.
     - A second preset run, already shifted, measures the phase again.
   * - ``step_error_pct`` read 30.7 % at ss_hot, with the run ahead of the model by about two
       cycles.
     - The model's step was placed on the first ``refi`` edge, while the loop starts to
       correct at the release, 0.887 cycle earlier.
     - The model is read at the run's edge times counted from the release (17.9 %).
   * - With the new bias block, the loop would have started with ``ibr`` and the
       transconductor's bias still settling.
     - The bias block's gm servo and its filtered ring share take 100 to 200 ns to settle after
       ``en`` rises, and the hold lasts 17 ns.
     - ``en`` is high in the operating point of every loop run.
   * - At ss_hot the bench stopped with "band 3 does not rise in frequency across the sweep".
     - The lock point was read over the whole sweep, 0.10 to 0.60 V, and at ss_hot the band
       bends over near 0.6 V, where the tuning device leaves saturation.
     - The lock point is read inside the control window only.
   * - At ff_cold the behavioural settling run stopped in its operating point ("Transient op
       failed, timestep too small", singular matrix at ``ck``).
     - The behavioural ring's shaped output has no unique operating point once ``en`` is high
       from the start.
     - Runs with the behavioural ring start with ``ck`` low (``.nodeset``).
   * - The behavioural runs at ss_hot and ff_hot failed the drift part (0.21 and -0.26
       degree over 20 cycles), the ss_cold check run's error grew from -4.1 to -4.5 degrees,
       and ``vt`` settled 10 mV from the lock point.
     - While ``hold`` ties ``vc`` to ``vmid``, the current from the preset C1 lifts the bias
       ladder's ``vmid`` by up to 20 mV, and track's hold switch carries 1.5 mV of it onto
       ``vtr``. The ring's gain from ``vtr`` is 4.5 to 9 times its gain from ``vt``, so the
       ring ran about 15 MHz fast, and the loop ended on a slow tail toward another lock point.
     - The preset runs save ``vtr``, and C1 is aimed at the lock point where the band reaches
       8 GHz with ``vtr`` as the hold leaves it.
   * - The tt transistor run started 17 degrees off, not 10, and failed the drift part
       (0.29 degree over 20 cycles).
     - The settling run started ``vtr`` from a value corrected after the second preset run, so
       its hold differed from the one that was measured. The loop also locked at ``vt`` 0.340 V,
       5 mV below the sweep's lock point, so C1 started 8 mV off and left a slow tail twice the
       model's. The ring's rate in the hold showed why: with ``vtr`` 1 mV off ``vdd``/2 the lock
       point moves 7.6 mV, and the hold switch ties ``vtr`` to a ladder that the
       transconductor's current for the error in the hold pulls.
     - ``vtr`` starts at ``vdd``/2 in every run. Each preset run reads the lock point from the
       ring's rate in the last cycle of the hold, four preset runs move C1's start to it, and
       the settling run keeps the last preset run's start. A secant over every preset run was
       tried first and was misled by the first run, whose error in the hold (-67 degrees) moved
       ``vtr`` by 1.1 mV. A plain step through R1's decay then left C1 3 mV from the lock point
       after three runs, because C1's start moves the lock point too (-0.4 mV a mV at tt). The
       secant now uses only runs started within 30 degrees of the step.
   * - The behavioural run at ss_cold kept failing the drift part by a few per cent (-0.115,
       then -0.106 and -0.103 degree over 20 cycles against 0.1).
     - ``track`` integrates ``vt`` - ``vmid`` from the release, and at ss_cold the lock point
       sits 30 mV above ``vmid``, so ``vtr`` ramps, the filter ramps ``vt`` against it, and the
       error moves toward the phase that carries that current. The model without that drive
       sized the run too short.
     - Three attempts are recorded: the sweep's lock point, the lock point read in the hold,
       and four preset runs with the model driven by ``track``. The row stays open with the
       last figure. A hand run at ss_cold with ``track``'s core resistor doubled (``Rc``
       1740k, gm 228.5 nS, C/gm 158 us, offset 1.9 mV), on commit 9d71429 with that one change
       and not committed, locked: behavioural drift -0.089 degree, transistor check from -4.00
       to -1.79 degrees, ``step_error_pct`` 6.15. The change moves every corner and the model's
       slowest mode, so it waits for a whole CI run.
   * - The whole CI run of commit c9add43 took 103 minutes, and its tt transistor loop 76.5
       CPU-minutes (four preset runs and 100 reference cycles at 20 ms a step).
     - From the lock point a 10 degree step puts about a fifth of itself into the R1-C1 mode
       (129 ns at tt), so the model passed the drift part only after 89 cycles.
     - The filter starts at the quiet start, from which the model passes after 33 cycles, and
       the run is sized for a landing 0.5 mV either side of it (42 cycles at tt, with 6 to spare).
   * - Longer time steps were tried first, to cut the cost of every run.
     - The tt transistor loop with a 3.5, 4 or 5 ps largest step stopped in the first 6 ns with
       "Timestep too small" at ``ref``, a ring sweep at 4 or 5 ps stopped the same way at
       ``xbias.ng``, and a behavioural run at 10 ps stopped at 4.5 ns. Gear integration at 2 ps
       lowered the ring's frequency by 0.2 %.
     - The largest steps stay at 2.5 ps on transistors and 5 ps in the behavioural runs.
   * - The behavioural run at ss_cold from the quiet start failed the drift part (0.138 degree
       over 20 cycles), with the filter still 0.4 mV above ``vt`` at the end.
     - ``vtr`` crept by 0.2 mV over the last cycle of the hold, so the ring's rate there belonged
       to a ``vtr`` 0.1 mV below its value at the release, and the lock point read 0.45 mV high.
       The filter then landed 0.75 mV from the quiet start.
     - The rate is moved to ``vtr``'s value at the release along the ring's ``vtr`` gain before
       the lock point is read (a pytest case with a known creep).
   * - With the creep taken out, the behavioural run at ss_hot still failed the drift part
       (0.154 degree), and its filter ended 1.25 mV above ``vt``.
     - The lock point was read along the gain at the sweep's 8 GHz point, 30 mV from where the
       hold sat, and the gain had moved by a few per cent across them (0.4 mV). C1 was also aimed
       as if the hold left C2 and C3 at ``vdd``/2, while it leaves them 25 mV higher at ss_hot
       (0.35 mV).
     - The lock point follows the sweep's curve shifted onto the held rate, and C1 is aimed with
       C2 and C3 at the voltages that the preset run read at the release (pytest cases for
       both). Behavioural runs, whose dividers add up to one 5 ps step of jitter to every edge,
       are sized for a 1 mV landing error. A hand run at ss_hot on commit a3b8840 then landed 3.456 mV from the
       lock point against 3.437 aimed, and drifted 0.043 degree.
   * - ``step_error_pct`` read 19.86 at ss_hot in the whole CI run of commit fe733aa, against
       a limit of 20, with the run ahead of the model by 1.8 degrees three cycles after the release.
     - The model started every filter capacitor at the same offset from the lock point, while
       the hold left C2 and C3 29 mV below it at ss_hot, so the ring ran slow for the first few
       nanoseconds.
     - The model starts C1, C2 and C3 where the run had them at the release. Read again from
       that run's waveforms, ``step_error_pct`` is 5.63, 3.76, 5.44, 11.27 and 4.32 at tt, ss_hot,
       ss_cold, ff_cold and ff_hot.
   * - The behavioural run at ff_cold failed the drift part (-0.172 degree) in the whole CI run
       of commit ff0a158, with 6 cycles to spare (54 cycles), while the same trajectory read over
       58 cycles in the run of fe733aa drifted +0.012 degree.
     - The behavioural dividers add up to one 5 ps time step of jitter (0.45 degree) to each
       ``divi`` edge, which scatters the errors of the last 20 cycles by about 0.1 degree and the
       fitted drift by about 0.07 degree, against a limit of 0.1.
     - The settled test of a behavioural run reads each ``divi`` edge at the ring edge that
       launched it (``launched_edges``, with pytest cases), which drops the quantisation from
       the fit. The detector still saw the quantised edges (next row).
   * - The behavioural run at ff_cold failed the drift part again (0.107 degree over 58 cycles)
       in the whole CI run of commit 620f5ec, with its edges read at the ring.
     - The detector sees the quantised ``divi`` edges, and the loop's response to them moves
       the ring's phase by about 0.05 degree over a few cycles, which the 20-cycle fit reads
       as drift.
     - The behavioural ring marks each crossing of ``vdd``/2 with a kink, so that the solver
       places a time point on it (Behavioural views, above).
   * - Starting each later preset run with ``vtr`` at ``vmid``'s level in the hold, and ``vc``
       and ``vt`` where the hold left them, moved the lock point that the hold reads from 0.386
       to 0.272 V at ss_hot and from 0.350 to 0.363 V at tt between two preset runs (hand runs
       of a trial change, not committed).
     - With a fixed phase error in the hold, the transconductor's current moves the ladder's
       ``vmid`` by up to 20 mV, which a real band search, with no phase lock in its hold, does
       not do.
     - ``vtr`` starts at ``vdd``/2 in every run, as before.
   * - With two preset runs, the check run at ff_cold started at -1.56 degrees where -4 was
       aimed, and its correction (to -0.81 degree) missed half the start (hand run of commit
       7c50e7a).
     - The phase error in the hold pulls the lock point by about 0.3 mV a degree on the
       transistor deck at ff_cold, so the second preset run asked for a 12 mV move of C1's
       start, and that move shifted the phase at the release by 2.4 degrees.
     - The check run keeps three preset runs. Hand runs of commit 88f901c then started at -7.64,
       -3.60, -3.48 and +4.01 degrees at ff_cold, ss_hot, ss_cold and ff_hot, and every
       correction passed.
   * - A behavioural run sized for a 0.5 mV landing error drifted 0.200 degree over 54 cycles at
       ss_cold (hand run of commit 88f901c), though it landed 3.179 mV from the lock point
       against 3.174 aimed.
     - The run's slow tail (-0.8 degree 20 cycles after the release, falling 0.011 degree a
       cycle) is larger than the landing error explains, so the model's quiet start is off by
       more than the landing there.
     - Behavioural runs are sized for a 1 mV landing again. At 70 cycles the same corner drifted
       0.064 degree, and ss_hot 0.064 degree (hand runs of commit cd97960).
   * - At ff_cold the ten-cycle transistor run stopped in its operating point ("Transient op
       failed, timestep too small").
     - With ``en`` high from the start, the transistor ring has no operating point that the
       solver finds at ff_cold either.
     - A run whose operating point fails is run again with ``ck`` started low. A hand run of
       that check at ff_cold then ran, counted 32 ring cycles in each reference cycle, and read
       no correction: it started +4.06 degrees where -4 was aimed, ended at -3.60 degrees, and
       the filter moved -0.29 mV. The ``vtr`` start moved from -0.81 to +1.51 mV off at the
       release between the two preset runs, so its correction does not converge yet.
   * - With the duty-corrected ``refiq``, the tt transistor run drifted 0.384 degree over its
       last 20 cycles from a start of 19.2 degrees, and 0.111 degree from 9.8 degrees, so it
       failed the settled test (hand runs of the merged blocks). The ten-cycle check at ss_hot
       read a correction of the wrong sign (the filter moved +0.070 mV from -3.84 degrees).
     - The reference sine started abruptly at its delay, and the jump charged ``refiq``'s input
       coupling off its running level. The duty integrators then carried that disturbance for
       about 50 ns at tt and over 100 ns at ss_hot, so ``refi`` moved 24 ps at tt after the
       release and still drifted 5 ps over the ten cycles at ss_hot, which the loop followed
       with a charge larger than the check's correction. A sine whose amplitude ramped over
       8 ns halved the disturbance at tt, but left it at ss_hot.
     - Each transistor run now starts ``refiq``'s nodes where a warm-up of ``refiq`` alone
       leaves them: 40 reference cycles on a sine whose amplitude rises with a 4 ns time
       constant, ending where the loop's sine starts. Hand runs of commit 0e4c547 then drifted
       0.0010 degree at tt from 10.08 degrees (6.20 % against the model), and the ss_hot check
       started at +7.21 degrees and corrected to +2.01 with the filter moving +2.13 mV.
   * - With ``refiq``'s warm-up, the ten-cycle check at ff_cold started at -0.54 degree where -4
       was aimed, ended at -1.51 degrees, and failed its correction test, while ss_hot, ss_cold
       and ff_hot passed (hand runs of commit 0e4c547, checks starting at +7.21, +8.67 and
       +13.66 degrees).
     - The three preset runs read -57.99, -0.56 and -14.21 degrees at the release. The deck's
       operating point at ff_cold is found only by gmin stepping, with singular-matrix warnings
       at the ring's bank nodes, and it leaves the ring at another phase in each run now that
       ``refiq``'s nodes are held in it, so the presets do not converge.
     - The whole-deck loop at every corner replaces this check. Every run starts the ring and the
       dividers from the state of one start run, which begins with the ring's nodes at set levels.
       The presets at ff_cold then read +81.17, +6.00 and -12.69 degrees at the release for
       reference shifts of 0, -91.17 and -107.17 degrees, so each step of the shift moved the
       phase by close to its own size (``loop`` bench at ff_cold on commit 9cf36bd, schematic).
   * - With the two-run substitute switched off, the whole deck passed the count, window and
       final parts at ss_hot, ss_cold and ff_cold, but drifted 0.18, 0.49 and 0.50 degree over
       its last 20 cycles against 0.1, with step errors of 3.1, 10.0 and 7.9 % (hand runs of
       commit 9826596, schematic), while the behavioural runs drifted 0.055, 0.008 and -0.0005
       degree (review finding R6-7).
     - The loop settled 3 to 4 mV of ``vt`` from the lock point that the hold predicted, and C1
       was still 1 to 2 mV above ``vt`` and falling at the end, so the slow R1-C1 mode carried
       part of the step.
     - Every corner runs the whole deck, and the last preset run closes the loop for 8 cycles to
       read the lock point that the closed loop holds (Lock bench, above).
   * - The start run at ff_cold stopped at once with "Timestep too small" at 2.5 ps, so every run
       of that corner went to 2 ps and cost a quarter more (``loop`` bench at ff_cold on commit
       9cf36bd).
     - The ring's nodes start at set levels, one of them against its input, and the first edge
       is steeper than the solver takes at 2.5 ps there.
     - The start run takes shorter steps of its own (commit 36f17dc). At ff_cold a later run
       still stopped at 2.5 ps on commit 8d90757, so that corner keeps 2 ps, as its ten-cycle
       check did before.
   * - At ss_cold the whole deck drifted 0.104 degree over its last 20 cycles, though the filter
       landed within 0.012 mV of its aim (``loop`` bench at ss_cold on commit 9cf36bd).
     - The error stayed at -0.466 degree from 22 to 34 cycles after the release, then stepped by
       +0.03 degree at 35 cycles and +0.02 degree at 48, each time with a one-cycle slowing of the
       ring worth 0.16 mV of ``vt`` and a 0.1 uA change in the supply current, while ``divi`` sat
       4 to 5 ps before ``refi``. The steps repeat every 13 to 14 reference cycles. At ff_cold the
       next run saw no ``beat`` edge and 0.004 mV of spread on ``ibr`` over its settled cycles.
     - Open. The bench now saves ``beat``, ``ibr`` and ``vmid`` to find the source.
   * - With C1 set at the release, ff_cold still drifted 0.106 degree (``loop`` bench at ff_cold on
       commit 8d90757).
     - The second preset run, which started 16 degrees from the step, read the closed loop 0.315 mV
       above its hold. The settling run's closed loop held 0.1 mV below its own hold, so the
       filter started 0.47 mV from the quiet start.
     - The last preset run, which starts within 3 degrees of the step, reads the gap (commit
       5bf91fc). ff_cold has not been run with it yet.
   * - With C1 set at the release within 0.001 mV of its aim and the closed loop within 0.006 mV
       of the aimed lock point, ss_hot drifted 0.212 degree, more than the 0.18 before (``loop``
       bench at ss_hot on commit 5bf91fc, 53 cycles after the release).
     - The slow R1-C1 mode still carried part of the step on transistors. C1 came down from 2.3
       mV above ``vt`` at 18 cycles to 1.24 mV at 51, and the error from -1.80 to -1.32 degrees,
       while the model passed the settled test from 43 cycles. ``step_error_pct`` was 3.64, so
       the model's quiet start is off by more than its agreement shows in the drift.
     - Open. The hold leaves ``vt`` 30 mV below the lock point at ss_hot, so C1 starts 30 mV above
       ``vt``, and the quiet start rests on the model's slow mode alone.
   * - At ff_hot the bench stopped in its start run with "Transient op failed, timestep too
       small", trouble at node ``ref``, after dynamic gmin, true gmin and source stepping had all
       failed, at 2.5, 2 and 1.6 ps and with ``ck`` started low (``loop`` bench at ff_hot on commit
       202930d).
     - The start run holds the ring's nodes at set levels through the operating point, and at
       ff_hot the solver finds no operating point of the rest of the deck around them. The start
       run also took the failed operating point for a step that was too long and ran it again at
       shorter steps.
     - The deck without the ring's levels converged at once, with the ring at its balance
       point. Where the operating point with the levels fails, the start run now takes the
       levels as ``.nodeset`` and draws 40 µA from ``n1`` for 25 ps, and the ring oscillates
       within 90 ps (commit b94b967). ff_hot then ran to the end.
   * - On the repaired ring at tt the whole deck drifted -0.121 degree, with the closed loop
       within 0.04 mV of its aim over the first 8 cycles (``loop`` bench at tt on commit 1273c28).
     - The lock point that the closed loop holds rose by 0.39 mV over the run with ``vtr``'s ramp
       taken out, and C1 ended 0.14 mV below ``vt``, so the loop followed a lock point that was
       still moving. The cause of the move, for example the ring's filtered lines settling after
       the hold releases them, is not found yet.
     - Two causes were found in the ring and the bench (next rows), and the runs were made
       longer.
   * - At ss_hot on the repaired ring the first preset run stopped with "the reference edge at
       15.616 ns has no feedback edge within half a period" (commit 49c8142 with 26 spare
       cycles).
     - The ring runs open at its own rate through the hold, 7.93 GHz there, so ``divi``'s
       period was 4.03 ns, and the first ``refi`` edge after the release fell 2.007 ns after
       one ``divi`` edge and 2.023 ns before the next.
     - A preset run needs only the angle by which to move the reference, so it reads the first
       edge's error wrapped into half a period (``release_phase_deg``, commit c335eee). The
       settled test still refuses an unpaired edge.
   * - The hold read the lock point 50 mV above the ring sweep's at ss_hot and 67 mV above it
       at ff_hot (commit c335eee).
     - The ring's bypass copy of the NMOS mirror leaked into the NMOS line while it was off,
       so the sweep, which runs with the lines filtered, and the hold, which bypasses them, saw
       rings 1.2 % apart in rate (ring note).
     - The copy is gone (commit 121d946). The hold and the sweep then agreed within 3.6 mV at
       ss_hot and 0.4 mV at ff_hot.
   * - With 26 spare cycles ff_hot drifted -0.119 degree and ff_cold 0.098 degree over the last
       20 cycles (commits b94b967 and 121d946), while ss_hot and ss_cold passed.
     - The error still fell by about 0.006 degree a cycle at the end, against 0.002 in the
       model. ``vt`` fell by 0.5 mV over the second half of the ff_hot run with the error
       nearly still, so the lock point was still moving. ``ibr`` had moved 0.3 mV in the hold
       as ``vtr`` settled to ``track``'s mid-point, and the bypassed PMOS line reached the
       release 0.18 mV short of it. The NMOS line then rose 0.02 mV over the run on its 5.8 µs
       filter, and the ring is about 20 times as sensitive to it as to ``vt``.
     - The settling run lasts 46 cycles beyond the model's estimate (commit f9e45c3), and tt, ff_cold and ff_hot lock (Results).
