Reference spur bench
====================

The ``spur`` bench measures the reference spur that the ripple on ``vt`` leaves at 8 GHz, before
and after the ripple calibration, with mismatch. It runs ``refiq``, ``bias``, ``rcpd``, ``tia``,
``lpf`` and ``envdet`` at lock, with each trim code at its own lock phase, and lets ``envdet`` and
``quant`` read each code with the logic's four-strobe successive approximation. The code with
the smallest reading is kept, and the spur at that code is the figure of the locked row
``spur``. Every transistor figure below comes from the schematic.

You run it at one corner with::

    make spur CORNER=tt

which calls ``python3 -m kasro.bench spur --corner tt``. Pin it to a core with ``taskset`` as
every other run. The bench writes its decks and logs under ``build/runs/spur/CORNER``, one folder
for each amplitude and seed. A corner took 13.90 CPU-minutes at tt, 10.50 at ss_hot, 15.29 at
ss_cold and 26.96 at ff_cold (see Cost), against the 8 that the CI time allows, and ff_cold
fails the row ``spur_h2``. ff_hot was not run on the present bench. With a corner above 15 CPU-minutes, the bench, its own rows ``spur_h2`` and
``lock_phase`` and the planted fault ``complementary_phase`` stay out of the sign-off
configuration, and the open items list them. Their entries pass ``signoff validate`` on a copy
of the configuration at commit 5105190 and wait for a corner that fits.

How the bench works
-------------------

The bench stands alone. What it shares with the loop and model benches lives in modules below
the benches: the 8 GHz band choice in ``kasro/bands.py``, the amplitudes, the port-name instance
builder and the reference edge delay in ``kasro/reference.py``, and the CPU counter in
``kasro/usage.py``.

Ring gain
~~~~~~~~~

The ring's gain is taken at the 8 GHz lock point of the corner, in the band whose 8 GHz point
lies nearest the window's centre, found by the same band search as the loop bench's. In place
of the ring bench's ramp sweeps, each band is held at a few tuning voltages
(``kasro/ringgain.py``): the search reads each band it tries at 0.35 V, the two bands around
8 GHz are read at 0.25 and 0.45 V as well, and the gain is a central difference of two held runs
20 mV either side of the lock point. The ring runs with the whole bias block and its divider,
buffer and retimer loads. Its filtered bias lines settle over microseconds, so every held run
starts them at the operating point that the ring decks take from a one-step run with ``en``
high (``kasro/ringdeck.py``). Without that start no band reached 8 GHz on the ring with filtered
lines. At tt this gives band 6 at 0.358 V and 2.220 GHz/V, where the summary of the ring note
(Ring oscillator) gives band 6 at 0.355 V and 2.25 GHz/V.

The circuit
~~~~~~~~~~~

A 250 MHz sine from a 50 ohm source drives ``refiq`` at 0.2 and at 0.7 V peak to peak. The bias
block supplies the detector tails, the transconductor and the envelope detector, and ``ibr`` is
sunk through 300 ohm. The transconductor drives the filter through a 0 V source that reads its
current, and ``vt`` carries copies of the ring's tuning path (``Nvn`` with 384 slvt fins,
``Rvn`` of 1.17 kohm and the 96-fin switch ``Nvsw``) and of the centring path's input device.
In the ripple run the envelope detector is replaced by copies of its input coupling (40 fF into
the gate of an 8-fin input device) and of its bias leg (the 4-fin switch and diode), since the
replays read the detector itself. With the detector in that deck every step cost about half as
much again, and its switching made the solver give up at 10 ps (see Cost).

The divider phases come from PWL sources with 25 ps edges into a copy of the retimer's output
stage (4 fins to ``divi``, 3 fins to ``divq``, and 2-fin inverters from those to ``divib`` and
``divqb``), so the detector sees the retimer's own drive and the skew of the inverted phases.
Each code has its own divider delay, and an edge takes the delay of the code in whose time it
falls, so the phase moves when the trim does.

Lock phase
~~~~~~~~~~

The bench runs each seed at 0.2 V and then at 0.7 V peak to peak, so that the second amplitude
starts from the first one's lock phases, ``refiq`` warm-up and replays.

For the first case, seed 101 at 0.2 V, two short runs hold ``vc`` at the lock point with a source
and step the trim through its five codes, 1.5 reference cycles a code after 3 cycles at
``0000``, with the divider delayed 0 and 20 degrees after ``refi``'s rising edge. The
transconductor's mean current over the last cycle of each code is read. The loop holds where
that current rises through zero as the divider lags more, so each code's lock phase is where the
line through the two held phases crosses zero (``kasro.spur.zero_phase``). Where a code's current
keeps its sign and the line crosses more than 10 degrees outside the two phases, or falls, the
bench holds once more along the line or 40 degrees further toward the crossing, at most three
times, and takes the pair of held phases that brackets the rising crossing.

Every later case holds once, at the mean lock phase of the same seed at 0.2 V, or for a new seed
of the seed before at the same amplitude, and takes each code's lock phase from its current
there over that case's slope (``guessed_phases``). Where a slope falls, or a code's lock lies
more than 10 degrees from the held phase, the bench holds again toward the lock and searches as
above. The ripple run prints the current that is left at each lock
(``sch_lock_phase_residual_max_deg``), which bounds the error of either way.

The ripple run
~~~~~~~~~~~~~~

The ripple run then steps the trim through the five codes with each code's divider delay, no
servo and the filter free, preset at the lock point. Each code runs in a stretch of its own, a
whole number of reference periods long, which starts where the stretch before left every node
(``simulate(..., state=True)``), so only the change settles. The first code runs for 4
reference cycles and every later code for 3, and the last two cycles of each code are read. A
code whose fundamental on ``vt`` moves by more than 10 % between that window and the one a cycle
earlier runs on for 3 more cycles, at most three times, and then stops the bench. The run also
prints, for each code, the degrees by which ``divi``'s edge follows ``refi``'s (the lock phase
that the row judges) and the transconductor's mean current in the read window over the slope, in
degrees (``sch_lock_phase_residual_max_deg``). Part of that current charges the filter's second
and third capacitors while they settle, so it bounds the lock phase's error from above.

Each stretch is tried with Gear's second-order rule at 10 ps steps, then at 8, 5 and 2.5 ps where
the solver gives up, so a stall costs only the stretch in which it falls. The next stretch of
the case starts at the step that last converged, because a case that stalled once mostly stalls
again. 20 ps steps stalled at ``refi``'s edges at tt with either rule.

refiq's warm-up
~~~~~~~~~~~~~~~

The duty-corrected ``refiq`` settles its integrators with a time constant of up to about 10
reference cycles. A run of ``refiq`` alone, loaded with the detector's switch gates, therefore
settles them once per seed on a sine that rises with a 4 ns time constant over 40 cycles and
ends on a whole period. At 0.7 V the warm-up runs on from every node where the 0.2 V warm-up of
the same seed ended, for 16 cycles, while the sine's amplitude moves from 0.2 to 0.7 V with the
same time constant. At tt the settled integrator nodes of one seed lay within 0.6 mV of each
other at the two amplitudes. Every held run and the first stretch of the ripple run start from
an operating point with ``refiq``'s nodes held where the warm-up left them.

The reading
~~~~~~~~~~~

Each code's last period of ``vc``, with its drift taken out, is replayed into ``envdet`` in a run
of its own. The replay starts on a whole reference period, and the divider phases drive the
synchronous detector's ``divi`` and ``divq`` with that code's delay, so the switching keeps its
place against the ripple. The four phases also carry FinFET gate loads with the fins that the
detector's switches put on each of them, read from ``rcpd``'s netlist, since without them
``divib`` and ``divqb`` carried no load at all. The detector's bias is the current that the
bias block delivered in the ripple run, through a PMOS mirror.

The first code at 0.2 V starts from the operating point and runs 72 ns. Every later code at
0.2 V starts where the replay before left every node, with ``vc`` at the new period's first
point, and runs 40 ns. At 0.7 V each code starts where the same code's replay at 0.2 V ended,
so ``ved`` moves only by the change of amplitude, and runs 32 ns.

Each code is read from four means of ``ved`` over 4 ns, 8 ns apart, the last ending where the
replay ends. The exponential through the last three gives the level at which ``ved`` settles
(``kasro/settling.py``), and the first must lie on the same exponential within 2 mV, which
refuses a wave whose faster poles are still moving. At tt ``ved`` settled with a time constant
of about 7 ns after a code change, so a 40 ns replay leaves 12 ns to the fast sections before the
first mean. Successive changes may shrink by a ratio of up to 0.95, because the second envelope
detector's slowest tail at ff_cold shrank by 0.895 every 8 ns on a clean exponential. Changes
that do not shrink count as settled only where even that ratio would leave under 2 mV to come.
A code that fails either test runs on for 16 ns, at most five times, and then stops the bench,
so every code is settled before it is read. The first code of seed 303 at tt still drifted by
0.15 mV every 8 ns 120 ns after the operating point, which the five runs on allow for.

Each replay is tried with the trapezoidal rule at 10 ps and falls back to 5 ps, Gear's rule at
5 ps, both rules at 2.5 ps and the trapezoidal rule at 1 ps, and the next replay of the case
starts at the attempt that last converged.

The quantizer then runs on each code's level in a short run of its own at 5 ps (2.5 ps where
the solver gives up). The trial bit is set half a period before each strobe, and the answer is
held and kept from half a period after it. Calibration keeps the first code with the smallest
reading, and equal readings at every code give ``cal_flat`` and code ``0011``.

The bench prints its CPU-minutes by stage at the end.

Spur and figures
~~~~~~~~~~~~~~~~

Each harmonic of the reference on ``vt`` gives a pair of FM sidebands, so a ripple of amplitude
A at k times the reference is read as

    spur = 20 log10(Kvco A / (2 k fref))

and the spur of a code is the largest over the first four harmonics. The tone reader
(``kasro/spur.py``) takes a harmonic over whole reference cycles after removing the drift
between the first and the last cycle.

===================================== =======================================================
Figure                                Meaning
===================================== =======================================================
``sch_trimmed_dbc``                   Largest spur over seeds and amplitudes at the kept code
                                      (locked row ``spur``, at most -35 dBc)
``sch_untrimmed_dbc``                 Largest spur over seeds and amplitudes at ``0011``
``sch_best_code_dbc``                 Largest over seeds and amplitudes of the smallest spur
                                      over the codes, which a perfect calibration would reach
``sch_h2_trimmed_dbc``                Largest sideband at twice the reference at the kept code
                                      (row ``spur_h2``, at most -55 dBc)
``sch_lock_phase_max_deg``            Largest size of the lock phase, ``divi``'s edge after
                                      ``refi``'s, over seeds, amplitudes and codes (row
                                      ``lock_phase``, at most 25 degrees)
``sch_lock_phase_residual_max_deg``   Largest mean current left in a read window, over the
                                      held slope, in degrees
``sch_cal_flat_count``                Calibrations that read equal at every code (``cal_flat``)
``sch_code_A_sS``                     Code index (0 to 4, ``0000`` to ``1111``) kept at
                                      amplitude A and seed S
``sch_band``, ``sch_kvco_ghz_per_v``  Band and ring gain at the 8 GHz lock point
``sch_cpu_minutes``                   CPU-minutes of the bench's simulations
===================================== =======================================================

Mismatch is a ``delvtrand`` on every FinFET of ``refiq``, ``bias``, ``rcpd``, ``tia``,
``envdet``, ``quant`` and the phase drivers, drawn with sigma 15 mV/sqrt(nfin). The seeds are
101, 202, 303 and 404. Each seed gets its own copy of these blocks (``CELL_seedN``), made by
``kasro/mismatch.py``, which also seeds every subcircuit under them. The filter is ideal and
carries no mismatch.

Starting a seed without an operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some seeded decks have no operating point: Newton ends in NaN, and gmin and source stepping
fail. The bench then starts that seed from the state that a supply ramp reaches: every supply
and enable rises from zero over 20 ns with the reference off, the divider phases held and ``vc``
held at the lock point, and the run goes on to 400 ns with Gear's rule at 0.1 ns steps, or 20 ps
where that stalls. If the 20 ps run stalls too after 150 ns, long after the supplies are up, its
state there is taken and the log says so. Every later run of the seed starts there (``uic``),
with ``refiq``'s nodes from its warm-up.

Check against the servo run
---------------------------

The method was checked once at tt on the present blocks, before the duty-corrected ``refiq``
and the synchronous ``envdet`` were merged, against the whole servo run of commit 0fd9fac
recorded in the earlier version of this note. The blocks had not changed since that run. The
method's run is ``python3 -m kasro.bench spur --corner tt`` at commit fb7104a, on the schematic.
The servo bench was run again at commit 9826596 for seeds 303 and 404 at 0.2 V, for their
figures at every code, and repeated the table of 0fd9fac for both.

========== ====== ================= ================= ============= ============= ==============
Amplitude  Seed   Kept code, spur   Kept code, spur   At ``0011``   Best code     Lock phase
                  (dBc), servo      (dBc), method     servo/method  servo/method  servo/method
                                                      (dBc)         (dBc)         (deg)
========== ====== ================= ================= ============= ============= ==============
0.2 V      101    ``0011`` -57.15   ``0011`` -56.84   -57.15/-56.84 -57.23/-56.84 +4.86/+4.37
0.2 V      202    ``0011`` -54.23   ``0000`` -55.02   -54.23/-54.09 -55.61/-55.02 -0.62/-1.26
0.2 V      303    ``0011`` -35.24   ``0011`` -35.51   -35.24/-35.51 -38.02/-38.32 +6.21/+7.23
0.2 V      404    ``0000`` -39.70   ``0000`` -39.98   -37.90/-38.20 -39.70/-39.98 +15.11/+14.39
0.7 V      101    ``0001`` -72.70   ``0001`` -70.11   -73.17/-71.07 -74.13/-72.28 +2.13/+1.38
0.7 V      202    ``0011`` -63.83   ``0000`` -71.67   -63.83/-64.42 -66.03/-71.67 -0.29/-1.33
0.7 V      303    ``1111`` -49.51   ``0111`` -48.27   -46.50/-46.65 -49.51/-49.59 +1.88/+2.80
0.7 V      404    ``0001`` -49.79   ``0001`` -49.64   -49.01/-49.11 -50.65/-50.61 +1.97/+0.98
========== ====== ================= ================= ============= ============= ==============

At every code of seeds 303 and 404 at 0.2 V the two methods agree within 0.31 dB (seed 303:
-33.17, -33.93, -35.24, -36.79 and -38.02 dBc with the servo against -33.07, -34.06, -35.51,
-37.10 and -38.32 dBc, ``0000`` to ``1111``). The row's figure moves from -35.24 to -35.51 dBc,
the untrimmed figure likewise, the best code from -38.02 to -38.32 dBc, and the largest lock
phase from 15.11 to 14.39 degrees. Every spur within 15 dB of the row agrees within 0.31 dB, and
the lock phases within 1.1 degrees. The method is within 1 dB of the servo run for the row.

Two kinds of case differ by more. Seed 202 had no operating point, and the servo run started it
from the deck without mismatch with 7 cycles of warm-up, which its note said could read up to
4 dB low; the method starts it from its supply ramp. Seed 101 at 0.7 V lies about 70 dB below
the carrier with 0.06 to 0.07 mV of fundamental, where the method reads 1.9 to 2.6 dB higher; a
degree of lock phase moves a ripple that small by that much. The kept codes of seeds 202 and
303 differ because readings one quantizer step apart decide them, and two calibrations read
flat with the method against four with the servo.

The faster method against the earlier one
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The faster method was run at tt on the same merged blocks as the earlier method's profile
(``python3 -m kasro.bench spur --corner tt`` at commit 2abf010, against commit e650b1b, both on
the schematic), so that the servo check above carries over. The table gives each case's kept
code, its spur and the largest lock phase over the codes.

========== ====== ============== ================== ================== ================
Amplitude  Seed   Kept code,     Spur at kept code  2 fref at kept     Lock phase, code
                  earlier/faster earlier/faster     code (dBc)         0000 (deg)
                                 (dBc)              earlier/faster     earlier/faster
========== ====== ============== ================== ================== ================
0.2 V      101    0001 / 0001    -66.93 / -68.14    -85.66 / -86.20    +1.58 / +1.54
0.2 V      202    0011 / 0011    -64.83 / -63.84    -86.45 / -85.17    +9.19 / +6.83
0.2 V      303    0011 / 0011    -62.94 / -65.62    -78.92 / -77.09    -4.85 / -3.43
0.2 V      404    0001 / 0001    -76.41 / -75.03    -82.19 / -82.63    +2.18 / -0.77
0.7 V      101    0001 / 0001    -66.11 / -71.09    -85.70 / -86.82    +2.00 / +1.99
0.7 V      202    0011 / 0011    -66.41 / -65.71    -86.88 / -85.55    +9.57 / +6.86
0.7 V      303    0011 / 0011    -63.87 / -64.08    -78.61 / -78.28    -4.56 / -3.48
0.7 V      404    0001 / 0001    -73.80 / -73.96    -82.07 / -82.91    +2.97 / -0.67
========== ====== ============== ================== ================== ================

Every case keeps the same code. Of the 40 readings, 35 are equal and 5 differ by one quantizer
step, each beside a ladder threshold (for example ``ved`` of 143.7 and 146.3 mV at ``0011`` of
seed 101 at 0.2 V, read 4 and 5), where the three-sample level lies 0.5 to 3 mV above the level
that a 120 ns wait reached. ``sch_trimmed_dbc`` moves from -62.94 to -63.84 dBc,
``sch_h2_trimmed_dbc`` from -78.61 to -77.09 dBc, ``sch_lock_phase_max_deg`` from 9.57 to 6.86
degrees and ``sch_lock_phase_residual_max_deg`` from 2.48 to 1.50 degrees.

The lock phases of seed 101, held twice in both, agree within 0.04 degrees. The later seeds,
held once near their lock, sit 1.1 to 3.0 degrees from the line through 0 and 20 degrees, and
leave less current in the ripple run (a residual of at most 1.50 degrees against 2.48), so the
single held run lies nearer the lock than the line's crossing. The spurs below -64 dBc, where the
fundamental on ``vt`` is 0.06 to 0.1 mV, move by up to 5 dB. The stretch that starts the ripple
run repeats the earlier method's first 4 cycles, and its fundamental at ``0000`` for seed 101 at
0.2 V read 0.060 mV at 10 ps against 0.099 mV at 8 ps, so the solver's step alone moves a ripple
that small by that much. Spurs within 3 dB of the highest case agree within 2.7 dB.

Results
-------

On the mended detector and transconductor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are ``python3 -m kasro.bench spur --corner CORNER``, one corner to a core beside
other runs, on the detector and transconductor mended for the range crossing
``ss_hot_rc_low`` (``doc/detector.rst``): tt, ss_hot, ss_cold and ff_cold at commit 5ec886a,
ff_hot at commit f82371c, whose changes do not touch the spur bench's decks. Every figure is
from the schematic. Of these runs only the bench's printed figures were kept, and the case
tables of ff_hot below.

==================================== ========= ========= ========= ========= ==================
Figure                               tt        ff_cold   ss_cold   ss_hot    ff_hot, 6 of 8
                                                                             cases
==================================== ========= ========= ========= ========= ==================
``sch_trimmed_dbc``                  -59.57    -45.24    -56.47    -66.50    -60.21
``sch_h2_trimmed_dbc``               -69.59    -45.24    -61.08    -82.81    -75.14
``sch_lock_phase_max_deg``           9.11      4.15      8.40      6.60      5.61
``sch_cal_flat_count``               0         2         3         2         4
``sch_cpu_minutes``                  21.32     35.94     23.04     17.00     9.22 to that point
==================================== ========= ========= ========= ========= ==================

The row ``spur`` (at most -35 dBc) holds at every corner. ``spur_h2`` (own, at most -55 dBc)
fails at ff_cold, where seed 101 reads 14 at every code at both amplitudes and keeps ``0011``,
as on the earlier detector (-44.60 dBc). At ff_hot the bench stopped in its seventh case, seed
404 at 0.2 V: envdet's reading of code ``0001`` fell by a steady 0.12 mV a sample and had not
settled after 14 samples (a steady fall of the kind that the envelope detector's note records
as its pulse creep; its cause in this case was not traced), so ff_hot has no figure for seed
404 and its column is the six cases before it:

========== ====== ========================= ======== ============ ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept 2 fref at Largest
                  ``1111``                  code     code (dBc)   kept code lock phase
                                                                  (dBc)     (deg)
========== ====== ========================= ======== ============ ========= =========
0.2 V      101    12 14 14 14 14            ``0000`` -79.24       -79.24    5.61
0.7 V      101    12 14 14 14 14            ``0000`` -70.91       -80.59    3.65
0.2 V      202    8 8 8 8 8 (flat)          ``0011`` -75.21       -75.21    3.22
0.7 V      202    8 8 8 8 8 (flat)          ``0011`` -75.14       -75.14    1.24
0.2 V      303    8 8 8 8 8 (flat)          ``0011`` -61.10       -76.28    4.25
0.7 V      303    8 8 8 8 8 (flat)          ``0011`` -60.21       -76.71    2.12
0.2 V      404    stopped at ``0001``
0.7 V      404    not run
========== ====== ========================= ======== ============ ========= =========

On the ring with filtered lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The present bench runs as ``python3 -m kasro.bench spur --corner CORNER``, one corner at a time
on one core, beside other workers' runs: tt and ff_cold at commit 3487381, ss_cold and ss_hot at
commit 5105190, which adds only the envelope detector's own bench, and ff_hot at commit 6c43c19. Every figure is from the schematic.

==================================== ========= ========= ========= ========= =========
Figure                               tt        ff_cold   ss_cold   ss_hot    ff_hot
==================================== ========= ========= ========= ========= =========
``sch_trimmed_dbc``                  -60.51    -44.60    -57.99    -68.78    -57.81
``sch_untrimmed_dbc``                -60.51    -44.60    -57.99    -67.43    -57.81
``sch_best_code_dbc``                -64.12    -54.74    -60.52    -70.04    -64.91
``sch_h2_trimmed_dbc``               -60.51    -44.60    -63.69    -75.07    -57.81
``sch_lock_phase_max_deg``           7.94      7.12      7.08      7.91      7.79
``sch_lock_phase_residual_max_deg``  4.69      6.13      2.56      4.05      5.09
``sch_cal_flat_count``               2         2         4         2         5
``sch_cpu_minutes``                  13.90     26.96     15.29     10.50     12.14
==================================== ========= ========= ========= ========= =========

ff_hot ran at commit 6c43c19, on the same blocks and bench. Five of its eight calibrations
read every code equal, because the envelope detector's reading of the larger ripples sits at
the quantizer's top there (see the envelope detector's note).

tt, band 6 at 0.358 V with 2.219 GHz/V (all eight cases, 13.90 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    13 13 13 13 13 (flat)     ``0011`` -60.53       -60.53      -69.37     -60.53    -2.82
0.7 V      101    13 13 13 13 13 (flat)     ``0011`` -60.51       -60.51      -72.15     -60.51    -1.91
0.2 V      202    8 7 6 6 6                 ``0011`` -74.66       -74.66      -78.42     -74.66    +0.76
0.7 V      202    8 7 6 6 6                 ``0011`` -74.62       -74.62      -76.36     -74.62    +2.01
0.2 V      303    14 13 12 9 6              ``1111`` -63.98       -61.75      -64.12     -87.07    +7.94
0.7 V      303    14 13 12 9 6              ``1111`` -63.35       -64.57      -64.57     -87.67    +5.61
0.2 V      404    8 2 3 6 7                 ``0001`` -66.45       -65.21      -66.45     -80.97    -2.46
0.7 V      404    8 2 3 6 7                 ``0001`` -64.61       -63.81      -65.33     -80.51    -1.98
========== ====== ========================= ======== ============ =========== ========== ========= =========


At tt every case reads the same codes as the baseline run of the same blocks (commit 3752fa8,
27.01 CPU-minutes), and ``sch_trimmed_dbc`` (-60.51 against -60.52 dBc),
``sch_h2_trimmed_dbc`` (-60.51 against -60.52), ``sch_lock_phase_max_deg`` (7.94 against 7.80)
and ``sch_cal_flat_count`` (2 in both) agree. Seed 303 at 0.2 V started from its supply ramp in
the baseline and from its operating point here, and its fundamental on ``vt`` moves its spurs by
up to 3.3 dB (``sch_best_code_dbc`` -64.12 against -60.79 dBc, ``sch_untrimmed_dbc`` -60.51
against -59.92). The rows ``spur``, ``spur_h2`` and ``lock_phase`` are met at tt, but seed 101
reads 13 at every code at both amplitudes, so two of eight calibrations read flat and keep
``0011``. There the sideband at twice the reference moves from 0.06 to 0.50 mV over the codes
while ``ved`` moves by only 9 mV, and that case sets ``sch_h2_trimmed_dbc``.

ff_cold, band 7 at 0.301 V with 2.265 GHz/V (all eight cases, 26.96 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    14 14 14 14 14 (flat)     ``0011`` -44.60       -44.60      -54.74     -44.60    -3.23
0.7 V      101    14 14 14 14 14 (flat)     ``0011`` -44.61       -44.61      -55.00     -44.61    -1.75
0.2 V      202    8 8 7 7 7                 ``0011`` -65.31       -65.31      -77.20     -65.31    -0.92
0.7 V      202    8 8 7 7 7                 ``0011`` -65.16       -65.16      -77.77     -65.16    +2.58
0.2 V      303    15 15 13 9 12             ``0111`` -57.87       -57.01      -57.87     -60.24    +7.12
0.7 V      303    15 15 13 11 13            ``0111`` -55.27       -54.61      -55.33     -60.42    +4.51
0.2 V      404    7 5 7 7 7                 ``0001`` -58.25       -57.38      -58.25     -67.67    -2.81
0.7 V      404    7 6 7 7 7                 ``0001`` -57.43       -57.40      -57.43     -69.65    -2.78
========== ====== ========================= ======== ============ =========== ========== ========= =========


At ff_cold the rows ``spur`` (-44.60 against -35 dBc) and ``lock_phase`` (7.12 against 25
degrees) are met, and ``spur_h2`` fails. Seed 101 reads 14 at every code at both amplitudes and
keeps ``0011`` at -44.60 dBc, all of it at twice the reference, where its best code, ``0000``,
gives -54.74 dBc, itself just outside the row. For that seed the sideband at twice the
reference rises from 0.81 mV at ``0000`` to 2.97 mV at ``1111``. Seed 202 reads 8 8 7 7 7 and
keeps ``0011`` at -65.31 dBc, 12 dB above its best code. Seeds 303 and 404 keep a code within
0.1 dB of their best.

The corner took 26.96 CPU-minutes. 59 runs gave up at a coarser step and ran again (in the first
case every held run, ripple stretch and replay fell to 5 ps, and the quantizer to 2.5 ps), and
ripple stretches and replays ran on 43 times before they had settled. Seeds 303 at 0.2 V and 404
at 0.7 V had no operating point and started from their supply ramps.

ss_cold, band 8 at 0.313 V with 2.638 GHz/V (all eight cases, 15.29 CPU-minutes, at commit
5105190):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    13 12 12 12 12            ``0001`` -83.58       -72.30      -83.58     -83.58    -5.14
0.7 V      101    12 12 12 12 13            ``0000`` -70.57       -72.40      -82.52     -70.57    -4.05
0.2 V      202    15 15 15 15 15 (flat)     ``0011`` -69.56       -69.56      -70.80     -73.44    -0.86
0.7 V      202    15 15 15 15 15 (flat)     ``0011`` -69.68       -69.68      -70.59     -73.29    +1.15
0.2 V      303    15 15 15 15 15 (flat)     ``0011`` -57.99       -57.99      -60.67     -63.69    +7.08
0.7 V      303    15 15 15 15 15 (flat)     ``0011`` -59.09       -59.09      -60.51     -63.77    +5.72
0.2 V      404    7 6 5 4 1                 ``1111`` -58.55       -60.85      -62.62     -83.07    -2.86
0.7 V      404    7 6 5 4 1                 ``1111`` -58.92       -59.57      -62.87     -81.27    -2.89
========== ====== ========================= ======== ============ =========== ========== ========= =========


At ss_cold the rows ``spur`` (-57.99 dBc), ``spur_h2`` (-63.69 dBc) and ``lock_phase`` (7.08
degrees) are met. Seeds 202 and 303 read 15, the top of the ladder, at every code at both
amplitudes, so four of eight calibrations read flat and keep ``0011``, up to 2.7 dB above the
best code. The corner took 15.29 CPU-minutes, of which 6.85 went to the replays.

ss_hot, band 4 with 1.979 GHz/V (all eight cases, 10.50 CPU-minutes, at commit 5105190):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    8 4 3 5 6                 ``0011`` -78.40       -78.40      -80.36     -86.10    -6.75
0.7 V      101    8 4 3 5 6                 ``0011`` -80.73       -80.73      -83.03     -86.45    -6.73
0.2 V      202    6 6 6 6 6 (flat)          ``0011`` -79.03       -79.03      -80.32     -84.15    +1.24
0.7 V      202    6 6 6 6 6 (flat)          ``0011`` -80.47       -80.47      -80.84     -84.10    +3.23
0.2 V      303    9 8 8 8 8                 ``0001`` -68.78       -67.43      -70.04     -75.07    +7.91
0.7 V      303    9 8 8 8 8                 ``0001`` -69.85       -69.01      -70.70     -75.30    +5.91
0.2 V      404    2 1 1 1 1                 ``0001`` -77.59       -76.95      -77.59     -78.49    -3.31
0.7 V      404    2 1 1 1 1                 ``0001`` -77.32       -76.23      -77.32     -78.66    -3.34
========== ====== ========================= ======== ============ =========== ========== ========= =========


At ss_hot every row of the bench is met, with two flat calibrations. ff_hot was not run on the
present bench before the deadline.

After the merge of the envelope detector's bench (tag ``envdet3-ready``, which leaves
``blocks/envdet.sp`` as it was), tt ran again at commit 5105190. Every case and every figure
repeated to the last printed digit, in 13.94 CPU-minutes (0.49 on the ring gain, 1.31 on
warm-ups, 2.02 on held runs, 2.91 on the ripple, 5.24 on the replays, 1.10 on the quantizer and
0.77 on a supply ramp).

Faster method, ring before the filtered lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of the faster method are ``python3 -m kasro.bench spur --corner CORNER``, each on one
core, on the schematic. The first column is the run of the comparison above, on the merged blocks
with the first synchronous envelope detector. The others ran on the second envelope detector
(faster filters and 65 kohm chopped loads) at commit bce4587.

=================================== ================= ================= =================
Figure                              tt, first         tt, second        ff_cold, second
                                    envelope detector envelope detector envelope detector
                                    (commit 2abf010)  (commit bce4587)  (commit 3cf6e65)
=================================== ================= ================= =================
``sch_trimmed_dbc``                 -63.84            -63.90            no figure
``sch_untrimmed_dbc``               -63.84            -63.90            no figure
``sch_best_code_dbc``               -64.10            -65.84            no figure
``sch_h2_trimmed_dbc``              -77.09            -68.44            no figure
``sch_lock_phase_max_deg``          6.86              6.82              no figure
``sch_lock_phase_residual_max_deg`` 1.50              1.53              no figure
``sch_cal_flat_count``              0                 0                 no figure
``sch_cpu_minutes``                 27.84             26.69             stopped at 5.64
=================================== ================= ================= =================

tt on the second envelope detector, band 6 at 0.349 V with 2.202 GHz/V:

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    10 3 11 12 12             ``0001`` -66.12       -66.04      -66.57     -86.17    +1.52
0.2 V      202    13 11 9 13 13             ``0011`` -63.90       -63.90      -68.34     -85.20    +6.73
0.2 V      303    14 14 13 14 14            ``0011`` -64.75       -64.75      -66.40     -78.48    -4.25
0.2 V      404    12 11 13 13 14            ``0001`` -74.34       -73.88      -74.34     -83.03    -1.13
0.7 V      101    10 3 11 12 12             ``0001`` -66.11       -66.53      -66.53     -85.81    +2.01
0.7 V      202    14 11 9 13 13             ``0011`` -65.65       -65.65      -66.83     -85.67    +6.82
0.7 V      303    15 14 14 14 14            ``0001`` -64.74       -65.84      -65.84     -68.44    -4.39
0.7 V      404    12 11 13 14 14            ``0001`` -75.53       -74.19      -75.53     -82.77    -1.01
========== ====== ========================= ======== ============ =========== ========== ========= =========

At tt the rows ``spur`` (at most -35 dBc), ``spur_h2`` (at most -55 dBc) and ``lock_phase`` (at
most 25 degrees) are met on both envelope detectors, with no flat calibration. The second
detector's larger gain spreads the readings of seed 101 from 2 to 12 steps where the first gave
2 to 8. Seed 303 reads 13 to 15 at every code, at the top of the 4-bit ladder, so its calibration
rests on one step and keeps ``0001`` at 0.7 V, 1.1 dB above its best code. That case also sets
``sch_h2_trimmed_dbc`` at -68.44 dBc, 13 dB inside its row.

The runs at ss_cold and ss_hot (``python3 -m kasro.bench spur --corner CORNER`` at commit 4ec7812, on the
second envelope detector) are below.

ss_cold, band 9 at 0.368 V with 2.380 GHz/V (5 of eight cases when the run was stopped for the deadline, 21.02 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    11 11 6 11 12             ``0011`` -65.22       -65.22      -67.70     -84.19    -1.17
0.7 V      101    11 10 5 11 12             ``0011`` -66.19       -66.19      -69.57     -83.62    +1.23
0.2 V      202    13 13 13 13 13 (flat)     ``0011`` -52.65       -52.65      -53.64     -65.04    +9.52
0.7 V      202    13 13 13 13 13 (flat)     ``0011`` -53.34       -53.34      -54.31     -64.94    +9.54
0.2 V      303    13 13 13 13 13 (flat)     ``0011`` -63.82       -63.82      -64.99     -66.48    -5.44
========== ====== ========================= ======== ============ =========== ========== ========= =========

ss_hot, band 4 at 0.402 V with 1.710 GHz/V (all eight cases, 22.17 CPU-minutes): ``sch_trimmed_dbc`` -66.27, ``sch_h2_trimmed_dbc`` -80.75, ``sch_lock_phase_max_deg`` 9.40, ``sch_cal_flat_count`` 0.

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    3 3 3 3 4                 ``0000`` -73.23       -73.98      -74.40     -80.75    +0.71
0.7 V      101    3 3 3 3 4                 ``0000`` -74.27       -74.44      -76.09     -81.09    +1.13
0.2 V      202    11 11 10 8 8              ``0111`` -66.27       -65.62      -66.61     -82.74    +9.41
0.7 V      202    12 11 10 8 8              ``0111`` -67.35       -66.64      -67.61     -82.89    +9.12
0.2 V      303    12 11 10 9 8              ``1111`` -83.31       -79.11      -83.31     -86.48    -4.99
0.7 V      303    12 11 10 9 8              ``1111`` -82.29       -81.12      -84.11     -88.06    -5.00
0.2 V      404    8 6 4 3 2                 ``1111`` -92.32       -88.56      -92.32     -93.29    +0.65
0.7 V      404    8 6 4 3 2                 ``1111`` -95.69       -89.07      -95.69     -95.69    +0.68
========== ====== ========================= ======== ============ =========== ========== ========= =========


At ss_cold three of the five cases read 13 at every code and flag ``cal_flat``, because the
second envelope detector's readings sit at the top of the ladder there, and seed 202 keeps
``0011`` at -52.65 dBc, 1 dB above its best code. At ss_hot seed 101 reads 3 or 4 at every code.
Both are listed misses of the calibration. ss_hot met every row of the bench, with a residual of
up to 4.57 degrees.

At ff_cold (band 8 at 0.380 V with 2.261 GHz/V) the run of seeds 101 and 202
(``kasro.benches.spur.main("ff_cold", seeds=(101, 202))`` at commit 3cf6e65) stopped in its first
case after 5.64 CPU-minutes. The replay of code ``1111`` (seed 101, 0.2 V) stalls during the
first edge of ``divq``, at 0.371 ns, with 10, 5 and 2.5 ps steps, whether it starts from the state
that ``0111`` left or from the operating point, and again by hand with every edge and the
replayed ``vc`` moved 0.5 ns later. The codes before it were read, and the ripple ran on for 3
more cycles at ``0001``, ``0011`` and ``0111``.
ff_cold therefore has no figure, and ff_hot was not run with the faster method.

Earlier method, blocks before the duty correction, at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run of the check above (``python3 -m kasro.bench spur --corner tt`` at commit fb7104a, on
the schematic, before the merge) gave band 6 at 0.349 V with 2.202 GHz/V and these figures, with
its cases in the check's table:

=================================== =========
Figure                              tt
=================================== =========
``sch_trimmed_dbc``                 -35.51
``sch_untrimmed_dbc``               -35.51
``sch_best_code_dbc``               -38.32
``sch_h2_trimmed_dbc``              -61.53
``sch_lock_phase_max_deg``          14.39
``sch_lock_phase_residual_max_deg`` 2.79
``sch_cal_flat_count``              2
``sch_cpu_minutes``                 15.15
=================================== =========

The row ``spur`` was met by 0.49 dB, through the fundamental of seed 303 at 0.2 V, and
``spur_h2`` and ``lock_phase`` were met.

Earlier method, merged blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs on the merged blocks (duty-corrected ``refiq`` and synchronous ``envdet``) are
``python3 -m kasro.bench spur --corner tt`` and ``--corner ss_cold`` at commit 43003f5, and, for
ss_hot, ff_cold and ff_hot, ``kasro.benches.spur.main(CORNER, seeds=(303, 404),
amplitudes=["200mv"])`` of the same commit, which runs the two seeds with the largest
fundamental and the largest lock phase on the present blocks at 0.2 V only. Each ran from a copy
of the tree at that commit, on the schematic. The ss_hot and ff_hot
figures are over their two cases only.

The figures of the whole runs:

=================================== ========= ========= ========= =========
Figure                              tt        ss_cold   ss_hot    ff_hot
=================================== ========= ========= ========= =========
``sch_trimmed_dbc``                 -62.94    -52.44    -77.48    -61.53
``sch_untrimmed_dbc``               -62.94    -52.60    -77.48    -61.40
``sch_best_code_dbc``               -63.87    -53.24    -84.08    -61.53
``sch_h2_trimmed_dbc``              -78.61    -67.30    -80.42    -76.41
``sch_lock_phase_max_deg``          9.57      6.86      4.92      4.68
``sch_lock_phase_residual_max_deg`` 2.48      1.65      0.20      1.86
``sch_cal_flat_count``              0         0         1         0
``sch_cpu_minutes``                 47.58     58.38     9.06      11.63
Cases                               8         8         2         2
=================================== ========= ========= ========= =========

tt, band 6 at 0.349 V with 2.202 GHz/V (all eight cases, 47.58 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    4 2 4 7 8                 ``0001`` -66.93       -68.15      -68.15     -85.66    +1.58
0.2 V      202    9 4 3 8 8                 ``0011`` -64.83       -64.83      -66.02     -86.45    +9.19
0.2 V      303    12 11 9 11 11             ``0011`` -62.94       -62.94      -64.03     -78.92    -6.16
0.2 V      404    8 4 8 10 11               ``0001`` -76.41       -75.03      -76.41     -82.19    +2.18
0.7 V      101    4 2 4 7 8                 ``0001`` -66.11       -66.55      -66.55     -85.70    +2.00
0.7 V      202    9 4 3 8 8                 ``0011`` -66.41       -66.41      -67.11     -86.88    +9.57
0.7 V      303    12 11 9 11 11             ``0011`` -63.87       -63.87      -63.87     -78.61    -5.71
0.7 V      404    8 4 8 10 11               ``0001`` -73.80       -73.22      -73.80     -82.07    +2.97
========== ====== ========================= ======== ============ =========== ========== ========= =========

ss_cold, band 9 at 0.369 V with 2.380 GHz/V (all eight cases, 58.38 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      101    6 4 2 5 6                 ``0011`` -65.35       -65.35      -68.33     -83.76    -1.18
0.2 V      202    9 9 9 8 8                 ``0111`` -52.44       -52.60      -53.23     -67.51    +6.16
0.2 V      303    10 10 10 10 9             ``1111`` -62.89       -65.80      -65.80     -73.23    -5.33
0.2 V      404    6 5 4 2 1                 ``1111`` -70.86       -72.16      -72.16     -94.98    +3.11
0.7 V      101    6 5 2 5 6                 ``0011`` -67.10       -67.10      -69.64     -83.49    +1.27
0.7 V      202    9 9 9 8 8                 ``0111`` -52.91       -53.15      -54.02     -67.30    +6.47
0.7 V      303    10 10 10 9 9              ``0111`` -62.98       -63.69      -64.23     -69.36    -6.86
0.7 V      404    6 5 4 2 1                 ``1111`` -70.11       -72.04      -72.04     -92.68    +3.63
========== ====== ========================= ======== ============ =========== ========== ========= =========

ss_hot, band 4 at 0.402 V with 1.710 GHz/V (both cases, 9.06 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      303    8 7 6 6 6                 ``0011`` -77.48       -77.48      -84.08     -80.42    -4.92
0.2 V      404    2 2 2 2 2 (flat)          ``0011`` -87.69       -87.69      -93.30     -87.69    +3.67
========== ====== ========================= ======== ============ =========== ========== ========= =========

ff_hot, band 4 at 0.340 V with 1.753 GHz/V (both cases, 11.63 CPU-minutes):

========== ====== ========================= ======== ============ =========== ========== ========= =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  2 fref at Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      kept code phase
                                                                  (dBc)                  (dBc)     (deg)
========== ====== ========================= ======== ============ =========== ========== ========= =========
0.2 V      303    13 10 13 13 13            ``0001`` -61.53       -61.40      -61.53     -76.41    -4.68
0.2 V      404    8 6 11 12 12              ``0001`` -69.34       -68.64      -70.58     -80.76    +1.94
========== ====== ========================= ======== ============ =========== ========== ========= =========

At ff_cold (band 8 at 0.380 V with 2.261 GHz/V) the run stopped in its first case: the ripple
run of seed 303 needed the longer codes, and then the envelope replay stalled at both 5 and
2.5 ps. A run of seed 404 alone (``main("ff_cold", seeds=(404,), amplitudes=["200mv"])``, same
commit) stopped the same way, at 100 ns of its replay, so ff_cold has no figure.

Over every case that ran, the largest spur at the kept code is -52.44 dBc (ss_cold, seed 202 at
0.2 V), the largest sideband at twice the reference at the kept code is -67.30 dBc (ss_cold,
seed 202 at 0.7 V), and the largest lock phase is 9.57 degrees (tt, seed 202 at 0.7 V). The rows
``spur`` (at most -35 dBc), ``spur_h2`` (at most -55 dBc) and ``lock_phase`` (at most 25
degrees) hold wherever the bench ran, and so does the design's -50 dBc aim. The fundamental no
longer sets the spur by itself. Over every code it lies at 0.004 to 0.51 mV on ``vt``, against
up to 5.0 mV on the present blocks, and the second harmonic reaches 0.85 mV.

One calibration read flat, at ss_hot with seed 404 at 0.2 V (every reading 2), where ``0011`` is
kept at -87.69 dBc. Elsewhere the readings move by up to 9 quantizer steps over the codes. At tt
each seed reads the same at both amplitudes, which fits duty-corrected squarers that leave
nearly the same ripple at either amplitude.

Seeds without an operating point
--------------------------------

Review finding R6-5 asked which block leaves a seeded deck without an operating point, and
whether the product could power up into another state. Both were run on the present blocks,
before the merge.

The ripple deck of commit 9826596 (with its phase servo, whose term is zero at the operating
point) was given a ``.op`` with one seeded block at a time and every other block clean; the
phase drivers kept their seeded copy throughout.

========== ====== ===================== ======================================================
Corner     Seed   Every block seeded    One block seeded, the rest clean
========== ====== ===================== ======================================================
tt         202    no operating point    ``bias`` alone: none. Every other block alone: found
tt         101,   found                 not run
           303,
           404
ss_cold    101    no operating point    found with each block alone
ss_cold    202    no operating point    ``refiq`` alone and ``bias`` alone: none
ss_cold    303    found                 ``refiq`` alone: none
ss_cold    404    no operating point    found with each block alone
========== ====== ===================== ======================================================

No single block carries the failure. At ss_cold a seed fails with every block seeded and passes
with each one alone, and seed 303 passes seeded whole and fails with ``refiq`` alone. Newton,
gmin and source stepping all end in NaN, so the failure comes from the path that the solver
takes, and a ``.op`` of the same circuit with the phase sources held static (the bench's ramp
deck with DC supplies) found operating points for seed 101 at ss_cold that the servo deck did
not.

The supply-ramp run then shows the state that each seed reaches from zero, on the present
blocks, with the ramp deck of commit 1865065 (every supply and enable rising over 20 ns, the
reference off, ``vc`` held at the lock point, 400 ns with Gear's rule at 0.1 ns steps):

* Where the same static deck has an operating point (tt seed 101, ss_cold seeds 101 and 303),
  the ramp ends within 0.9 mV of it at every bias output (``ibn``, ``ibp``, ``ib_tia``,
  ``ib_fd``, ``ib_ed``, ``ibr``, ``vlo``, ``vmid``, ``vhi``), at the detector's outputs and at
  ``refiq``'s outputs. The largest difference over the 124 nodes is 131 to 147 mV at the bias
  block's start-up delay node ``xbias.dly``, which is still charging at 400 ns and which no
  output follows.
* Where it has none (tt seed 202, ss_cold seeds 202 and 404), the ramp ends with ``vlo``,
  ``vmid`` and ``vhi`` within 0.1 mV of the deck without mismatch, the tail and transconductor
  lines 4 to 85 mV from it, and the detector's outputs 7 to 72 mV from it, the same spread as
  the seeds that have an operating point (for example ss_cold seed 303: 20, 115, 94 and 145
  mV). ``refiq``'s squarers, which sit at their trip point in the deck without mismatch and
  without a reference, settle at a rail in every seeded state, with an operating point or
  without.

So each of these seeds powers up into the intended state, and the missing operating point is a
solver failure, not a second stable state. The bench starts such seeds from their ramp.

On the merged blocks, where every run's operating point holds ``refiq``'s nodes at their
warm-up, only seed 202 at tt went without one, with and without the fault; every seed that ran
at the other corners had one, seed 202 at ss_cold included. Its ramp stalled at 0.1 ns steps after 216 ns and
ran through at 20 ps, and the seed's held currents and ripple came out in line with the other
seeds (lock phase +9.2 and +9.6 degrees, spur -64.8 and -66.4 dBc). The one-block scan and the
comparison of ramp and operating point were not repeated on the merged blocks.

Planted fault
-------------

``tests/faults/complementary_phase.patch`` feeds the complementary mixer's reference switches
with ``refi`` and ``refib`` in place of ``refqb`` and ``refq``. Its header says that it is a
deliberate test bug. With the fault, the complementary mixer multiplies ``refi`` by ``divi``,
whose mean is largest at zero phase and has no slope there, so the primary mixer alone must
cancel the complementary tail's extra current, and the loop balances far from ``refi``'s edge.
The bench is not in the sign-off run yet, so the fault has no entry there; its entry, which
expects the row ``lock_phase`` to fail, is written and waits with the bench's. On the present
bench and blocks the fault ran once at tt on a copy of commit 5105190 with the patch applied
(``patch -p1``, as the sign-off run applies it), for seed 101 at 0.2 V alone
(``kasro.benches.spur.main("tt", seeds=(101,), amplitudes=["200mv"])``, schematic, 3.22
CPU-minutes). The held currents kept their sign at 0 and 20 degrees (+22.3 and +22.3 uA at
``0000``), so the bench held at -40 and -79.2 degrees and took the crossing between them.
``divi``'s edge then follows ``refi``'s by -49.95 degrees at ``0000`` to -56.03 degrees at
``1111``, so ``sch_lock_phase_max_deg`` reads 56.03 degrees and ``lock_phase`` (at most 25)
fails, where the unfaulted run gives 2.82 degrees for the same case and 7.94 over all cases.
The sideband at twice the reference reads 1.86 to 2.04 mV at every code, and
``sch_h2_trimmed_dbc`` reads -46.96 dBc, failing ``spur_h2`` as well. A whole run has the same
or a larger largest lock phase, since the figure is the largest over the cases.

A whole run of the faster method at tt on a copy of commit 2abf010 with the patch applied
(``patch -p1``, as the sign-off run applies it), on the merged blocks and the schematic, took
29.76 CPU-minutes and gave:

========== ====== ============================ ============ ============================
Amplitude  Seed   Lock phase, ``divi`` after   Kept code    Spur at kept code (dBc), all
                  ``refi`` (deg)                            at twice the reference
========== ====== ============================ ============ ============================
0.2 V      101    -49.4 to -42.5               ``0000``     -48.72
0.2 V      202    -43.2 to -41.0               ``1111``     -53.43
0.2 V      303    -55.9 to -49.5               ``0000``     -44.67
0.2 V      404    -51.9 to -49.4               ``0000``     -54.97
0.7 V      101    -49.7 to -42.6               ``0000``     -48.73
0.7 V      202    -43.3 to -41.1               ``1111``     -53.45
0.7 V      303    -55.9 to -49.4               ``0000``     -44.67
0.7 V      404    -51.8 to -49.1               ``0000``     -54.94
========== ====== ============================ ============ ============================

``sch_lock_phase_max_deg`` reads 55.88 degrees, so ``lock_phase`` (at most 25) fails, against
6.86 without the fault on the same blocks. ``sch_h2_trimmed_dbc`` reads -44.67 dBc and fails
``spur_h2`` (at most -55) as well, and ``sch_trimmed_dbc`` reads -44.67 dBc, still inside the
locked row ``spur``. Seed 101 needed four held runs to bracket the faulted lock, seeds 202 and
404 one each from the seed before, and seed 303, whose lock lies further out, three.

The earlier runs follow. On the present blocks, a run at tt on a patched copy of commit 7a06af8 (stopped after three
cases to free its core) gave:

========== ====== ============================== =========================== =============
Amplitude  Seed   Held current at 0 and 20 deg   Lock phase, ``divi`` after  Kept code,
                  (uA, code ``0011``)            ``refi`` (deg)              spur (dBc)
========== ====== ============================== =========================== =============
0.2 V      101    +3.91, +3.94                   -40.8 to -45.9              ``0000`` -58.66
0.2 V      202    +2.40, +2.41                   -48.5 to -53.1              ``0011`` -65.72
========== ====== ============================== =========================== =============

The faulted lock phases agree with the servo run's -46.0 and -52.7 degrees for the same seeds.
The held currents barely move between 0 and 20 degrees, so the search held further at -40
degrees and then along the line, and the bracketing pair gave the crossing within 0.3 to 1.9
degrees (the residual figures).

On the merged blocks, a run at tt on a patched copy of commit 43003f5 (``python3 -m kasro.bench
spur --corner tt``, stopped after two cases to free its core for the other corners) gave:

========== ====== ============================ ============ ============ ==========================
Amplitude  Seed   Lock phase, ``divi`` after   Kept code    Spur at kept Second harmonic at kept
                  ``refi`` (deg)                            code (dBc)   code (mV on ``vt``, dBc)
========== ====== ============================ ============ ============ ==========================
0.2 V      101    -42.5 to -49.5               ``0000``     -48.77       1.655, -48.77
0.2 V      202    -34.3 to -42.2               ``1111``     -53.46       0.965, -53.46
========== ====== ============================ ============ ============ ==========================

``sch_lock_phase_max_deg`` is the largest size over every case, so these two cases alone put it
at 49.5 degrees, and the row ``lock_phase`` (at most 25) fails under the fault, as its entry
expects. With the duty-corrected ``refiq`` the fundamental on ``vt`` is only 0.10 to 0.13 mV,
so the sideband at twice the reference sets the spur, and ``spur_h2`` (at most -55 dBc) fails
under the fault as well. The unfaulted run of the same commit is in the results.

Cost
----

The CPU table gives the bench 8 CPU-minutes a corner. It does not meet that at any corner run.

Where the time went
~~~~~~~~~~~~~~~~~~~

The earlier method was profiled once at tt on the merged blocks, with
``python3 -m kasro.bench spur --corner tt`` at commit e650b1b run under a wrapper (not committed)
that timed every ngspice run and counted its time points. It took 51.53 CPU-minutes, beside
other workers' runs on the same machine, and repeated the figures of the merged-block run below
to the hundredth of a dB.

=================== ======== ====== ============ ====== =========================
Stage               CPU-min  Share  Time points  Runs   Runs that stalled (min)
=================== ======== ====== ============ ====== =========================
Ring gain           0.66     1 %    12,088       8      0
``refi`` edge       0.11     0 %    8,016        2      0
Supply ramp         1.89     4 %    22,266       2      1 (0.24)
refiq's warm-up     2.64     5 %    185,586      13     5 (0.38)
Held runs           3.91     8 %    69,459       23     7 (0.43)
Ripple runs         16.33    32 %   188,189      26     16 (4.28)
Envelope replays    24.72    48 %   1,179,990    8      0
Quantizer           1.26     2 %    164,600      8      0
Total               51.52           1,830,194    90
=================== ======== ====== ============ ====== =========================

The envelope replay of 640 ns at 5 ps, about 147,000 points a case at 1.3 ms each, is half of
the cost. The ripple runs are a third, and a quarter of that went into attempts that stalled
before a shorter step ran, including two whole reruns with longer codes at 5 ps (seed 202,
started from its supply ramp, and seed 303 at 0.7 V). The ripple deck costs about 6 ms a point
with ``envdet`` as the load on ``vc``, and about 4 ms without it.

Attempts
~~~~~~~~

Each change was run at tt, on the schematic, and weighed by its CPU-minutes.

========================================================== ================= =======================
Change                                                     Run               CPU-minutes
========================================================== ================= =======================
Earlier method (above)                                     commit e650b1b    51.53 a corner
Replay of each code in a run of its own, from the state    hand run of one   envelope replays 1.2
the code before left, read from three means                case (0.2 V, seed for the case, against
                                                           101)              4.4
The same with the ripple run in one stretch a code         whole corner,     27.84 a corner
(``simulate(..., state=True)``) and one held run for       commit 2abf010
every seed after the first
The replay at 10 ps with the trapezoidal rule              same run          stalled in 24 of 69
                                                                             replays (1.16 min)
Each later stretch and replay of a case starts at the step  whole corner,     26.69 a corner
that last converged, on the second envelope detector        commit bce4587
Ring gain from the three held points across the window     ring runs of      saves 0.13, but reads
in place of two held runs 20 mV either side                the profile       2.137 GHz/V against
                                                                             2.202 (3 %), not taken
refiq's warm-up at 20 ps, the quantizer at 10 ps           hand runs of one  both stalled (22 ns
                                                           case's decks      and the first strobe)
========================================================== ================= =======================

At tt the faster method takes 26.69 CPU-minutes on the second envelope detector, half the
earlier method's 51.53 and still three times the 8 budgeted. By stage it spent 0.56 on the ring
gain, 0.11 on the ``refi`` edges, 0.99 on seed 202's supply ramp, 2.68 on ``refiq``'s warm-ups,
3.05 on 19 held runs, 8.12 on the ripple stretches, 9.95 on the replays and 1.22 on the
quantizer. Stalled attempts took 2.7 of it. A case now costs about 3 CPU-minutes, of which the
ripple run's 64 ns on 256 FinFETs and the replays' 300 ns on 88 FinFETs are each about a minute,
so 8 cases can't meet 8 CPU-minutes without a cheaper circuit per step or fewer cases. At ff_cold
the ripple needs one to three runs on at each code and most replays fall back to 5 or 2.5 ps,
and the first case had taken 5.64 CPU-minutes when it stopped.

On the ring with filtered lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stand-in for the ring's tuning input was then made a copy of the ring in this tree, and the
same method was run once at tt as the baseline for the changes below
(``python3 -m kasro.bench spur --corner tt`` at commit 3752fa8, with the ring gain's line start
of commit 4ef1de0, schematic). It took 27.01 CPU-minutes, beside other workers' runs.

=================== ============= ===================
Stage               Baseline      Present bench
                    (CPU-min)     (CPU-min)
=================== ============= ===================
Ring gain           0.59          0.64
``refi`` edge       0.13          0.09
Supply ramp         1.66          0.85
refiq's warm-up     2.85          1.28
Held runs           2.36          2.04
Ripple runs         7.34          2.71
Envelope replays    10.83         5.23
Quantizer           1.24          1.06
Total               27.01         13.90
=================== ============= ===================

Each change below was weighed on the schematic at tt, by hand runs of the baseline's decks where
a whole corner was not needed.

========================================================== ================= =======================
Change                                                     Run               Result
========================================================== ================= =======================
The ripple run with copies of the detector's input         hand run of the   through in 3.63 s,
coupling and bias leg in place of the detector             first stretch of  where it had stalled
                                                           seed 101 at       at 9.5 ns after
                                                           0.2 V, Gear's     5.55 s
                                                           rule at 10 ps
The replay with the detector's switch gates on the four    seed 101 at both  3.24 CPU-minutes for
phases, the 0.7 V case's held run, warm-up and replays     amplitudes        the two cases,
from the same seed at 0.2 V (16 warm-up cycles, replays    (``main()`` with  against 5.68 in the
of 40 ns after a code change and 32 ns at the same code,   one seed), code   baseline; every
means 8 ns apart), and the ripple run's stand-in           of commit 4ef1de0 replay ran at 10 ps
Replays at 20 ps with either rule, with the phase loads    hand runs of      stalled within 0.5
                                                           three replays     to 7.5 ns, not taken
Replays at 20 ps with breakpoints every 5 ps for 100 ps    hand run of one   ran through, but with
after each divider edge                                    replay            13,777 points, as many
                                                                             as at 5 ps, not taken
Replays read every 6 ns, 32 ns after a code change and     whole corner,     7 cases in 14.98;
24 ns at the same code                                     commit 9da80dd    seed 404 at 0.7 V
                                                                             failed its settling
                                                                             test (a tail that
                                                                             shrank by 0.95 to
                                                                             1.04 every 6 ns)
``trtol`` 1, ``itl4`` 3 or 5, ``chgtol`` 1e-9              hand runs of two  the same stall at the
                                                           replays           same time, not taken
The quantizer at 10 ps with either rule, or at 8 ps        hand runs of one  stalled at 8, 19 and
                                                           case's deck       32 ns, not taken
Every change above, with means 8 ns apart                  whole corner,     13.90 a corner
                                                           commit 3487381
========================================================== ================= =======================

The present bench halves the cost at tt, from 27.01 to 13.90 CPU-minutes, with the same
readings in every case. Most of the saving comes from the replays (10.83 to 5.23) and the ripple
runs (7.34 to 2.71). It still takes 1.7 times the 8 budgeted at tt, 15.29 at ss_cold, and
26.96 at ff_cold, where ngspice gave up at 10 and 8 ps in nearly every run and the ripple and
replays ran on 43 times.
By stage ff_cold spent 0.72 on the ring gain, 0.11 on the ``refi`` edges, 1.64 on two supply
ramps, 1.79 on warm-ups, 3.95 on held runs, 7.63 on the ripple, 8.77 on the replays and 2.34 on
the quantizer. What is left at tt is spread over every stage. The held and ripple runs carry
about 165 FinFETs of ``refiq``, ``bias``, ``rcpd`` and ``tia`` at 10 ps, the quantizer needs
5 ps at its strobes, and the replays run 392 ns a seed on about 100 FinFETs. Reaching 8 at every
corner needs the solver to hold 10 ps or more through the switching of the detectors'
wire-loaded nodes (see Design failures), which is a change to the blocks, not to the bench.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Calibration reads equal values at every code in 2 of 8 cases at tt on the present blocks
       (``cal_flat``), so the trim stays at ``0011``.
     - The fundamental of the reference on ``vc`` saturates the peak-detecting envelope detector
       and hides the second harmonic that the trim moves.
     - The synchronous envelope detector (review finding R7-3), merged here. On the merged blocks
       1 of the 20 calibrations that ran read flat (ss_hot, seed 404 at 0.2 V, at -87.69 dBc).
   * - The fundamental sets the spur, within 0.5 dB of the row at tt on the present blocks
       (seed 303 at 0.2 V, 5.0 mV on ``vt``).
     - Mismatch in the reference split, which the trim does not cancel.
     - The duty correction on each ``refiq`` squarer (R3-4, R4-5), merged here. The worst
       fundamental fell to 0.51 mV, and the worst spur to -52.44 dBc.
   * - A phase servo that moved the divider edges with C1 forced 5 ps steps and 21 to 32
       CPU-minutes a corner, so the bench was not in the sign-off run.
     - The edges hung on C1's voltage at the same time point, and the solver gave up at 10 ps.
     - Each code's lock phase from two held runs, and one ripple run at those phases with no
       servo.
   * - Divider sources whose edges were a smooth function of time (``tanh`` of a sine), with the
       delay read from a node or written as a ``pwl`` of time, stalled the solver at divider
       edges at 10 ps.
     - Not found. The same edges from PWL sources, whose corners are breakpoints, ran.
     - The divider sources are PWL with 25 ps edges.
   * - Held and ripple runs stall at 10 ps at an edge of ``refi`` or the divider now and then
       (7 of 17 runs at tt and 9 of 10 at ss_cold on the present blocks), reporting node ``ref``.
     - Every node fails to converge at once, and ``ref`` is the first that the solver checks.
       The detector's switch nodes (``ni``, ``nib``, ``pq``, ``pqb``) carry only ``{cw}``; 5 fF
       on each let the failing ss_cold deck run at 10 ps, and ``refiq`` alone runs at 10 ps.
     - Open for the RCPD. The bench tries 8, 5 and 2.5 ps after 10 ps.
   * - 20 ps steps stall at ``refi``'s edges at tt with either rule.
     - Not found.
     - The bench starts at 10 ps.
   * - 0.5 fF on every node (``cshunt``), tried as a solver aid, moved the held current at
       ss_cold from +0.69 to -0.73 uA, about 10 degrees of lock phase.
     - The detector's balance depends on femtofarads at its switch nodes.
     - Not used. The doubled-wire study should show the lock phase.
   * - Seed 202 at tt and several seeds at ss_cold have no operating point.
     - No single block; Newton ends in NaN along its path (see the seeds without an operating
       point).
     - Such seeds start from the state that a supply ramp from zero reaches, which the ramp runs
       show to be the intended one.
   * - With the complementary mixer fed the in-phase reference, the held currents at 0 and 20
       degrees differed by under 0.1 uA, and a first search toward the smaller current found a
       falling crossing at +128 degrees (0.7 V, seed 101).
     - The faulted detector's characteristic is flat near ``refi``'s edge, and a falling
       crossing is a point where the loop can't hold.
     - The lock phase is the rising crossing, and the search follows the current's sign toward
       it.
   * - With the duty-corrected ``refiq`` the first codes of the ripple run had not settled after
       4 and after 12 cycles (tt and ss_cold).
     - The duty integrators settle with a time constant of up to about 10 cycles from their
       operating point.
     - A warm-up of ``refiq`` alone on a ramped sine over 40 cycles, whose nodes hold the
       operating point of every later run.
   * - The synchronous envelope detector's replay stalls at 20 ps with either rule, and at 10 and
       8 ps with Gear's at tt; at ss_cold it stalls at 5 ps, and at ff_cold at 5 and 2.5 ps for
       seeds 303 and 404, so ff_cold has no figure.
     - Its switching at twice the reference, reported at node ``ib_ref`` (the first node checked);
       not found further.
     - Each code's replay tries 10, 5 and 2.5 ps on its own. Open at ff_cold, where the second
       envelope detector still stalls at the first ``divq`` edge of code ``1111`` (seed 101,
       0.2 V) at every step.
   * - The first code of a ripple run, or a later one with the faulted detector, had not settled
       (seed 202 at tt from its ramp, seed 101 at tt with the fault at ``0111``, and earlier
       seed 202 at 0.7 V at ss_hot).
     - A start away from the seed's own settled state.
     - A code that has not settled runs on for 3 more cycles from where it stopped, at most
       three times (formerly the whole run was repeated with 12 and 6 cycles a code).
   * - Runs that start from a saved state with ``uic`` jumped at their first step (``vt`` by 3 mV
       in 5 fs), the ripple then read unsettled at every code after the first, and each such run
       stalled at 10 ps within 2 ns.
     - ``uic`` starts the FinFETs' charges at zero, so their first step draws the whole charge of
       every device at once.
     - Every stretch and replay holds its saved state through an operating point, without ``uic``,
       and starts with no jump.
   * - A replay that left ``vc`` out of its saved state read up to 40 mV low at every later code.
     - ``vc`` then began at 0 V and stepped to its level through ``envdet``'s 40 fF input coupling,
       which upset the input stage for about 40 ns.
     - The saved state keeps every node, with ``vc`` at the new period's first point.
   * - A settling test that took two changes within its 2 mV tolerance as settled passed a ``ved``
       that rose 0.7 mV every 8 ns with 40 mV still to go.
     - A tolerance on the changes bounds nothing when the time constant is long.
     - Only a last change under a quarter of the tolerance counts as settled, which bounds what is
       left at a ratio of 0.8, and an earlier fourth sample must lie on the exponential.
   * - Held, ripple and replay runs stall 30 to 35 ps after a divider source's edge, and the
       quantizer at its first strobe, at 10 ps and above. Newton fails at every step down to
       1e-23 s, with ``itl4`` 200, ``gmin`` 1e-9, ``rshunt`` 1e7 or 1e12, ``reltol`` 1e-4 or
       1e-2, ``abstol``, ``vntol``, ``trtol`` 1 to 500, ``chgtol``, ``xmu`` 0.4, ``maxord`` 1 and
       the sparse solver alike.
     - Not found. The failure does not depend on the step once it has begun, so it is a Newton
       divergence at a switching event that ngspice does not recover from, not a step too large
       for a node.
     - Each stretch, replay and run falls back to a shorter step on its own, so a stall costs only
       the stretch in which it falls. Extra breakpoints after each edge let 10 and 20 ps pass, but
       with as many points as 8 ps.
   * - The quantizer run stopped at its first strobe at 20 ps, and at ff_cold at 5 ps.
     - Trapezoidal steps through the comparator's regeneration.
     - The quantizer reads in a short run of its own at 5 ps, and at 2.5 ps where that gives up.
   * - No band reached 8 GHz in the ring-gain search on the ring with filtered bias lines.
     - The held ring runs started the lines from the shutdown clamps at their operating point,
       and the lines settle over microseconds.
     - The held runs start the lines at the operating point of the ring decks' one-step run with
       ``en`` high.
   * - The ripple run gave up at 10 ps within its first stretch (seed 101 at tt, 0.2 V, at 9.5 ns),
       and each of its steps cost about half as much again as without the envelope detector.
     - The detector's phase gates and chopper drive switch at every divider edge.
     - The ripple run carries copies of the detector's input coupling and bias leg in its place,
       and the replays read the detector. The same stretch then ran through at 10 ps in 3.63 s,
       where it had stalled after 5.55 s.
   * - Replays stalled at 10 and 20 ps with either rule, 35 to 90 ps after a divider source's edge,
       and the ff_cold replay of code ``1111`` (seed 101, 0.2 V) at 10, 5 and 2.5 ps with the
       trapezoidal rule.
     - ngspice's OSDI loader evaluates each FinFET at the last Newton iterate and has no
       predicted start, so the retry after a rejected step begins from the failed iterate, and
       every shorter step fails as well (the log reports a singular matrix at each retry). The first failure falls where the detector's phase gates, AOI and chopper drive
       switch on their wire load alone: with 1 fF on each of those 19 nodes, in a hand copy of
       the block, the tt replay ran 72 ns at 20 ps with Gear's rule where it had stalled at
       0.55 ns, and 1 fF on any smaller group only moved the stall. The replay also left
       ``divib`` and ``divqb`` without any load.
     - A finding for ``envdet``, not changed here. The replay loads the four phases with the
       detector's switch gates, and tries Gear's rule and 1 ps after the trapezoidal rule's 10,
       5 and 2.5 ps. In a hand run the ff_cold deck that had stalled ran past that edge at 1 ps.
   * - Replays read every 6 ns stopped the bench at tt (seed 404 at 0.7 V, code ``0000``),
       whose ``ved`` still rose by 0.3 mV every 6 ns after five runs on.
     - The replay started where code ``0000`` left the 0.2 V replay, still on the slow tail that
       follows the operating point, and that tail shrank by 0.95 to 1.04 every 6 ns, outside the
       ratio that the settling test accepts.
     - Means 8 ns apart, where the same tail shrinks by about 0.94, with 40 ns after a code change
       and 32 ns at the same code.
   * - Calibration reads 13 at every code for seed 101 at tt, at both amplitudes, and keeps
       ``0011`` at -60.5 dBc, where ``0000`` gives -69.4 and -72.2 dBc.
     - The sideband at twice the reference moves from 0.06 to 0.50 mV over the codes, but ``ved``
       moves by only 9 mV near 330 mV, under one quantizer step.
     - Open for ``envdet``. Listed as a flat calibration.
   * - At ff_cold the trim raises the sideband at twice the reference from 0.81 mV at ``0000`` to
       2.97 mV at ``1111`` (seed 101, 0.2 V), ``ved`` reads 14 at every code, and calibration
       keeps ``0011`` at -44.60 dBc, failing ``spur_h2`` (at most -55 dBc).
     - Not found. Every code above ``0000`` raises the sideband for this seed, and ``envdet``
       does not see a change of 2.2 mV at twice the reference near 365 mV.
     - Open for ``rcpd`` and ``envdet``.
