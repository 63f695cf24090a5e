Reference spur bench
====================

The ``spur`` bench measures the reference spur that the ripple on ``vt`` leaves at 8 GHz, before
and after the ripple calibration, with mismatch. It runs ``refiq``, ``bias``, ``rcpd``, ``tia``,
``lpf`` and ``envdet`` at lock, steps the trim through its five codes as calibration does, and
lets ``envdet`` and ``quant`` read each code with the logic's four-strobe successive
approximation. The code with the smallest reading is kept, and the spur at that code is the
row's figure. Every transistor figure below comes from the schematic.

You run it at one corner with::

    make spur CORNER=tt

which calls ``python3 -m kasro.bench spur --corner tt``. Pin it to a core with ``taskset`` as
every other run. The bench writes its decks and logs under ``build/runs/spur/CORNER``, one
folder for each amplitude and seed.

The ripple run
--------------

A 250 MHz sine from a 50 ohm source drives ``refiq`` at 0.2 and at 0.7 V peak to peak. The
bias block supplies the detector tails, the transconductor and the envelope detector, and
``ibr`` is sunk through 300 ohm as in the ``model`` bench. The transconductor drives the
filter, and ``vt`` carries copies of the ring's tuning device (64 fins with its 7 kohm source
resistor) and of the centring path's input device, so that the third pole sees its real load.

The divider phases come from sources through real edges. Two behavioural sources give 25 ps
edges on the inputs of a copy of the retimer's output stage (4 fins to ``divi``, 3 fins to
``divq``, and 2-fin inverters from those to ``divib`` and ``divqb``), so the detector sees the
retimer's own drive strength and the skew of the inverted phases. Running ``div_ms2`` and the
retimer instead would need the ring's 8 GHz clock and 2.5 ps steps through the whole run, with
about 150 more FinFETs, which is about three times the cost. The detector only sees the
retimer's output edges, and the divider's own I/Q error is the ``divider`` bench's row.

The sources keep the loop in lock with a phase servo. Their delay is pulled by the voltage on
C1, as the loop's integral path would pull the ring's phase, so the run settles where the
transconductor's mean output current is zero, whatever the offsets of the seed. The servo
gain is 300 ns/V, which settles the lock phase in about 3 ns at tt and moves C1 by well under
1 mV. It engages 1 ns after the operating point and acts through a 0.5 ns low-pass. The
filter's nodes start at the lock point that the ring's curve gives at the corner.

Some seeds leave the ripple deck without an operating point (seed 202 at tt, where Newton,
gmin and source stepping and the transient start all fail). The run is then repeated from every
node of the same deck without mismatch (its ``.op``, written with ``wrnodev``), with the filter
preset as before and ``uic``, and the bench says so in its log. That start is not the seed's own
operating point, so the first code then holds for 32 cycles in place of 7. From that start at
ss_cold (seed 101 at 0.2 V) the fundamental on ``vt`` read 0.216 mV at 8 cycles and 0.343 mV at
24, settling with a time constant of about 5 cycles, while the bench's check of one cycle to the
next passed after 7.

The trim starts at ``0000`` and steps upward every three reference cycles after seven cycles
of warm-up. The last two cycles of each code are read. A code whose fundamental on ``vt``
moves by more than 10 % between that window and the one a cycle earlier stops the bench.

The reading
-----------

One period of ``vc`` at each code, with its drift taken out, is replayed into ``envdet`` for
200 ns at the first code and 120 ns at each later one. The detector's bias is the current that
the bias block delivered in the ripple run, through a PMOS mirror. ``ved`` must move by less
than 4 mV over the last 20 ns before each reading, or the bench stops.

The quantizer then runs on each code's ``ved`` in a short run of its own, because its
comparator needs 5 ps steps (2.5 ps where the solver gives up). The trial bit is set half a
period before each strobe, and the answer is held and kept from half a period after it, so
every bit has the 2 ns of ladder settling that the quantizer's note asks for. Calibration keeps the first code with the
smallest reading, and equal readings at every code give ``cal_flat`` and code ``0011``.

Spur and figures
----------------

The ring's gain is taken at the 8 GHz lock point that the ``loop`` bench picks (the band whose
8 GHz point lies nearest the window's centre), from the ring's own sweep at the corner. Each
harmonic of the reference on ``vt`` gives a pair of FM sidebands, so a ripple of amplitude
A at k times the reference is read as

    spur = 20 log10(Kvco A / (2 k fref))

and the spur of a code is the largest over the first four harmonics. The tone reader
(``kasro/spur.py``) takes a harmonic over whole reference cycles after removing the drift
between the first and the last cycle.

========================== ============================================================
Figure                     Meaning
========================== ============================================================
``sch_trimmed_dbc``        Largest spur over seeds and amplitudes at the code that the
                           reading picks (row ``spur``, at most -35 dBc)
``sch_untrimmed_dbc``      Largest spur over seeds and amplitudes at ``0011``
``sch_best_code_dbc``      Largest over seeds and amplitudes of the smallest spur over
                           the codes, which a perfect calibration would reach
``sch_code_A_sS``          Code index (0 to 4, ``0000`` to ``1111``) that the reading
                           picks at amplitude A and seed S
``sch_lock_phase_max_deg`` Lock phase of largest size over seeds and amplitudes, as the
                           degrees by which ``divi`` follows ``refi``
``sch_band``               Band that holds the 8 GHz lock point
``sch_kvco_ghz_per_v``     Ring gain at the lock point
========================== ============================================================

Mismatch is a ``delvtrand`` on every FinFET of ``refiq``, ``bias``, ``rcpd``, ``tia``,
``envdet``, ``quant`` and the phase drivers, drawn with sigma 15 mV/sqrt(nfin). The seeds are
101, 202, 303 and 404. Each seed gets its own copy of these blocks (``CELL_seedN``), made by
the divider bench's seeding in ``kasro/mismatch.py``, which also seeds every subcircuit under
them. The filter is ideal and carries no mismatch.

Results at tt
-------------

The figures come from one run of the bench at tt (``python3 -m kasro.bench spur --corner tt``
at commit 0fd9fac), on the schematic. The ring's 8 GHz point lies in band 6 at 0.345 V, with a
gain of 2.198 GHz/V. Seed 202 had no operating point at either amplitude and started from the
one without mismatch. That run warmed such a start up for 7 cycles only, so the figures of
seed 202 may read up to about 4 dB low, and both lie 19 dB or more inside the row. The ripple
runs at 0.7 V of seeds 202 and 303 gave up at 5 ps steps and were repeated at 2.5 ps.

========== ====== ========================= ======== ============ =========== ========== =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      phase
                                                                  (dBc)                  (deg)
========== ====== ========================= ======== ============ =========== ========== =========
0.2 V      101    8 8 8 8 8 (flat)          ``0011`` -57.15       -57.15      -57.23     +4.86
0.2 V      202    11 11 11 11 11 (flat)     ``0011`` -54.23       -54.23      -55.61     -0.62
0.2 V      303    13 13 13 13 13 (flat)     ``0011`` -35.24       -35.24      -38.02     +6.21
0.2 V      404    8 8 9 9 9                 ``0000`` -39.70       -37.90      -39.70     +15.11
0.7 V      101    3 2 2 2 2                 ``0001`` -72.70       -73.17      -74.13     +2.13
0.7 V      202    6 6 6 6 6 (flat)          ``0011`` -63.83       -63.83      -66.03     -0.29
0.7 V      303    12 12 12 12 11            ``1111`` -49.51       -46.50      -49.51     +1.88
0.7 V      404    7 6 6 7 8                 ``0001`` -49.79       -49.01      -50.65     +1.97
========== ====== ========================= ======== ============ =========== ========== =========

The row is met at tt by 0.24 dB. The worst case is seed 303 at 0.2 V, whose fundamental on
``vt`` is 5.0 mV. In every case the largest sideband is the fundamental of the reference, which
comes from the mismatch of ``refiq`` and which the trim does not cancel. The second harmonic,
which the trim is there for, lies between 0.07 and 0.48 mV on ``vt`` (-60 dBc at most). Four
of the eight readings are flat (``cal_flat``), as in the earlier run.

The earlier run of commit f3b0d20 (-38.17 dBc) drew its seeds with the bench's own seeding,
which shifted only the devices placed directly in the named blocks. The same seed numbers now
give other draws, so its cases do not compare one by one.

Other corners
-------------

The whole bench ran at ss_cold at commit 365f9c7, on the schematic. The 8 GHz point lies in band
9 at 0.366 V with 2.464 GHz/V. Six of the eight cases had no operating point with mismatch and
started from the one without, with the 32-cycle warm-up.

========== ====== ========================= ======== ============ =========== ========== =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      phase
                                                                  (dBc)                  (deg)
========== ====== ========================= ======== ============ =========== ========== =========
0.2 V      101    8 8 8 8 8 (flat)          ``0011`` -54.72       -54.72      -55.04     +5.67
0.2 V      202    8 8 8 8 8 (flat)          ``0011`` -55.72       -55.72      -56.30     -0.18
0.2 V      303    13 13 13 13 13 (flat)     ``0011`` -36.64       -36.64      -38.02     +6.12
0.2 V      404    8 8 8 9 9                 ``0000`` -40.89       -37.90      -40.89     +14.76
0.7 V      101    2 1 1 1 1                 ``0001`` -69.98       -70.07      -70.13     +2.16
0.7 V      202    3 3 3 3 3 (flat)          ``0011`` -65.57       -65.57      -66.18     +0.09
0.7 V      303    12 12 12 12 12 (flat)     ``0011`` -47.37       -47.37      -48.65     +1.53
0.7 V      404    5 5 6 7 7                 ``0000`` -52.14       -48.89      -52.14     +1.26
========== ====== ========================= ======== ============ =========== ========== =========

========================== ========= =========
Figure                     tt        ss_cold
========================== ========= =========
``sch_trimmed_dbc``        -35.24    -36.64
``sch_untrimmed_dbc``      -35.24    -36.64
``sch_best_code_dbc``      -38.02    -38.02
``sch_lock_phase_max_deg`` 15.11     14.76
CPU-minutes                21.1      32.0
Commit                     0fd9fac   365f9c7
========================== ========= =========

The other three corners have no whole run. At ss_hot (commit 0fd9fac, band 4 at 0.395 V,
1.708 GHz/V) the first five cases gave -67.30, -46.52, -47.83 and -50.21 dBc at 0.2 V (seeds
101 to 404) and -82.32 dBc at 0.7 V, seed 101, and then seed 202 at 0.7 V stopped unsettled,
which led to the retry with the long warm-up. At ff_cold (band 8 at 0.377 V, 2.345 GHz/V) the
run of commit 8fbf531 stopped in the quantizer run of its first case, which led to the
quantizer's fallback step, and the run of commit 31451cf gave -48.77 dBc for seed 101 at 0.2 V
before it was stopped for time. ff_hot (band 4, 1.751 GHz/V) was stopped in its first ripple
run.

Cost
----

The tt run took 21.1 CPU-minutes on one core, and the ss_cold run 32.0, where six cases started
without their own operating point and four ripple runs were repeated at 2.5 ps. The ring's sweeps (five bands) took 1.9. Each
ripple run took 79 to 86 s at 5 ps (about 15,000 steps of 199 seeded FinFETs), and 191 to 197 s
where it was repeated at 2.5 ps. The envelope replay and the quantizer took 29 to 38 s together
in each case.

The bench was not shortened. The 6 CPU-minutes aimed at leave about 30 s for each case after
the sweeps, which the envelope and quantizer runs alone use, so the ripple run must move to a
coarser step, and it does not run there. At tt with seed 101 at 0.2 V:

* at 10 ps the solver gives up at 6.5 ns, at an edge of ``rq``, and at 20 ps at 1.6 ns (trouble
  with ``ref`` in both).
* The same deck at 10 ps without the servo term in the sources runs through.
* A servo delayed by 0.2 ns through a line, so that its edges no longer depend on C1 at the
  same time point, gives up at 8.5 ns.
* Sources with 50 ps edges in place of 25 ps run for 24.6 ns at 10 ps and then give up.

Fewer warm-up cycles would save little. At seed 101 the fundamental read 0.328, 0.321 and
0.315 mV at 4, 5 and 7 cycles, so 5 cycles would change that spur by 0.2 dB, but the saving is
2 of 19 cycles, and a seed that starts from the operating point without mismatch still drifts
after 7 (seed 202 at 0.2 V: 0.38 mV at 7 cycles, 0.48 at 19).

Planted fault
-------------

``tests/faults/complementary_phase.patch`` feeds the complementary mixer's reference switches
with ``refi`` and ``refib`` in place of ``refqb`` and ``refq``. The loss of compensation itself
does not reach -35 dBc at any corner, because the filter keeps even an uncompensated detector
well inside it. What the fault does reach is the fundamental from mismatch.

With the fault, the complementary mixer multiplies ``refi`` by ``divi``. Its mean is largest at
zero phase and has no slope there, so the primary mixer alone must cancel the complementary
tail's extra current. For square phases the balance is 1 - 4p = r (2 + 4p), with p the phase in
periods and r the tail ratio (1.09 at ``0011``), which gives p = -0.141, or -50.8 degrees. The
detector's gain is unchanged, because both mixers still have slopes of the same sign between
-90 and 0 degrees.

At that phase the two mixers no longer switch together. The primary mixer's unequal window
runs for 0.109 of a period from each ``refi`` edge, and the complementary one's for 0.141 of a
period from each ``divi`` edge up to the ``refi`` edge. The output current is then a doublet at
twice the reference, whose component there is 0.64 of a tail current, against 1.27 for the
primary mixer alone in quadrature. The fault removes most of the compensation.

The filter decides the rest. At 500 MHz the detector's output pole (7 kohm with 80 fF, 284 MHz),
C2 against R1 (136 MHz) and the third pole (68 MHz) leave about 140 ohm from the
transconductor's current to ``vt``. The primary mixer alone, about 88 mV at twice the reference
after its output pole and 189 uS, gives about 2.3 mV on ``vt`` and -46 dBc at tt by hand. The
ring's gain is at most 2.46 GHz/V over the corners (ss_cold), about 1 dB above tt. The
compensation serves the design's -50 dBc aim and the second harmonic, and the row is set by
the fundamental.

One run of the bench at tt on a patched copy of commit 0fd9fac gave these cases, on the
schematic, and then stopped at seed 303 at 0.7 V, whose fundamental at ``0000`` had not settled
(1.009 then 0.746 mV). That run printed no figure, so the row fails there through the bench's
own check.

========== ====== ======== ============ ============== ============== =========
Amplitude  Seed   Kept     Spur at kept Fundamental    Second         Lock
                  code     code (dBc)   on ``vt``,     harmonic on    phase
                                        largest (mV)   ``vt`` (mV)    (deg)
========== ====== ======== ============ ============== ============== =========
0.2 V      101    ``0000`` -59.12       0.276          0.564          -46.04
0.2 V      202    ``0011`` -64.92       0.103          0.280          -52.65
0.2 V      303    ``0000`` -38.25       2.783          2.810          -42.99
0.2 V      404    ``0011`` -34.46       4.850          1.185          -32.83
0.7 V      101    ``0000`` -58.96       0.076          0.574          -48.99
0.7 V      202    ``0011`` -64.91       0.053          0.285          -53.35
========== ====== ======== ============ ============== ============== =========

The second harmonic rises from 0.07 to 0.48 mV without the fault to 0.28 to 2.81 mV, which is
-44 dBc at most. The fundamental moves both ways, because both mixers now take the duty error
of ``refi`` and none of ``refq``: it falls at seeds 101, 202 and 303 and rises at seed 404
(3.08 to 4.85 mV), which fails the row by 0.54 dB. The row without the fault passes at tt by
only 0.24 dB, so the fault fails it by the draw of one seed and not through the compensation.
The run that stopped did so because the servo must move the divider phase by about 50 degrees
from where the sources start, and a seed at 0.7 V had not settled in the seven warm-up cycles.
The product's loop would have settled long before calibration.

The bench's reading misses nothing here that the product would see. The phase servo settles
where the transconductor's mean current is zero, as the loop would, so it lands at the faulted
lock phase. It reads the first four harmonics and keeps the largest, so the sideband at twice the
reference is read. The servo feeds the ripple on C1 back into the divider phase more strongly
than the ring would, but at tt with seed 101 at 0.2 V the servo node carried 4.07 uV at the
reference and 0.53 uV at twice it (1.2 ps and 0.16 ps of delay), about 5 % of the ripple
current at the reference, which is under 0.5 dB.

Figures that catch the fault through the compensation are the lock phase
(``sch_lock_phase_max_deg``, -53.4 degrees with the fault against 15.1 without) and the second
harmonic after trim. Neither is a row of the locked configuration.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Calibration reads equal values at every code in 5 of 8 cases at tt (``cal_flat``), so
       the trim stays at ``0011``.
     - The fundamental of the reference on ``vc`` saturates the envelope detector, whose
       response flattens above about 5 mV, and hides the second harmonic that the trim moves.
     - Open. The envelope detector must reject the fundamental (a band-pass at twice the
       reference, for example), or the fundamental must fall well below the second harmonic.
   * - The fundamental sets the spur, 12 dB short of the -50 dBc aim in the run of commit
       f3b0d20.
     - Mismatch in the reference split. Runs of one seed with the shifts kept in one block only
       put the whole fundamental in ``refiq``.
     - Open. The duty correction on each ``refiq`` squarer (review findings R3-4 and R4-5) is
       the first candidate, and the bench must be run again once it is in place.
   * - The ripple run gave up at 5 ps steps at random points.
     - Bench controls behind 100 ohm to 1 kohm with femtofarad loads, and the servo's steep
       edges hung directly on C1, gave the trapezoidal solver picosecond modes.
     - Every control is an ideal source on its pin, the servo acts through a 0.5 ns low-pass,
       and a run that gives up is repeated at 2.5 ps.
   * - Seed 202 at tt has no operating point. Newton, gmin and source stepping and the
       transient start all fail, and a ``.op`` of the same deck ends in NaN.
     - Not found. Every seeded block alone with the rest clean still fails, the deck without
       mismatch converges, and a ``.nodeset`` from that deck does not help.
     - The ripple run then starts (``uic``) from every node of the deck without mismatch, with
       the filter preset as before, and warms up for 32 cycles, because 7 left the fundamental
       35 % low at ss_cold.
   * - The ripple run at 10 ps steps gives up at 6.5 ns at tt (trouble with ``ref``), with and
       without 20 fF on ``ref``, so the steps stay at 5 ps.
     - Not found.
     - Open. The bench's cost is held by this step (see Cost).
   * - At ss_hot the first code of seed 202 at 0.7 V had not settled after 7 cycles (0.274
       then 0.355 mV), and the bench stopped (commit 0fd9fac).
     - Not found. The same seed at 0.2 V and the other seeds settled.
     - A first code that has not settled is run once more with the 32-cycle warm-up.
   * - The quantizer run stopped at its first strobe.
     - Trapezoidal steps of 20 ps through the comparator's regeneration.
     - The quantizer reads in a short run of its own at 5 ps, apart from the slow envelope run.
   * - At ff_cold the quantizer run of seed 101 at 0.2 V gave up at 5 ps steps at 12.0 ns
       (trouble with ``xquant.clkb``), and the bench stopped (commit 8fbf531).
     - The comparator's regeneration, as above.
     - A quantizer run that gives up is repeated at 2.5 ps.
