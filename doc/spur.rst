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
comparator needs 5 ps steps. The trial bit is set half a period before each strobe, and the
answer is held and kept from half a period after it, so every bit has the 2 ns of ladder
settling that the quantizer's note asks for. Calibration keeps the first code with the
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
at commit f3b0d20), on the schematic. That run drew its seeds with the bench's own seeding,
which shifted only the devices placed directly in the named blocks, so the same seed numbers
now give other draws. The bench has not run whole since it moved to the shared seeding, and
only a short deck of seed 101 at tt was run to check that the seeded copies load. The ring's 8 GHz point lies in band 6 at 0.345 V, with
a gain of 2.198 GHz/V. The run took 18.9 CPU-minutes, of which 1.9 went to the ring sweeps.
The ripple runs at 0.7 V of seeds 101 and 303 gave up at 5 ps steps (at seed 101 with
trouble at ``ref`` after 16.6 ns) and were repeated at 2.5 ps. An earlier run of the same
decks gave the same figure at every code.

========== ====== ========================= ======== ============ =========== ========== =========
Amplitude  Seed   Readings, ``0000`` to     Kept     Spur at kept Spur at     Best code  Lock
                  ``1111``                  code     code (dBc)   ``0011``    (dBc)      phase
                                                                  (dBc)                  (deg)
========== ====== ========================= ======== ============ =========== ========== =========
0.2 V      101    12 12 12 12 12 (flat)     ``0011`` -38.17       -38.17      -39.43     +1.31
0.2 V      202    6 6 6 5 5                 ``0111`` -63.23       -63.28      -64.10     +19.64
0.2 V      303    13 13 13 13 13 (flat)     ``0011`` -39.07       -39.07      -39.50     -16.48
0.2 V      404    10 10 10 10 10 (flat)     ``0011`` -50.69       -50.69      -52.20     -1.37
0.7 V      101    11 11 11 11 11 (flat)     ``0011`` -47.81       -47.81      -49.28     +2.25
0.7 V      202    5 5 4 3 3                 ``0111`` -77.91       -75.21      -78.13     +15.39
0.7 V      303    12 12 12 12 12 (flat)     ``0011`` -47.92       -47.92      -48.19     -5.23
0.7 V      404    9 8 8 8 10                ``0001`` -58.54       -57.56      -59.91     +0.33
========== ====== ========================= ======== ============ =========== ========== =========

========================== ==========
Figure                     tt
========================== ==========
``sch_trimmed_dbc``        -38.17
``sch_untrimmed_dbc``      -38.17
``sch_best_code_dbc``      -39.43
``sch_lock_phase_max_deg`` 19.64
========================== ==========

The row is met at tt, 3.2 dB inside -35 dBc, but the design's aim of -50 dBc after trim is
missed by 12 dB, and the trim does not improve the worst case. In every case but one the
largest sideband is the fundamental of the reference, which the trim cannot cancel. At
0.2 V the fundamental on ``vt`` is 2.4 to 3.1 mV for seeds 101 and 303, against 0.14 mV for
seed 202. It grows with the trim code, because it comes partly through the complementary
mixer, so ``0000`` gives the smallest spur for those seeds. The second harmonic, which the trim
is there for, has its minimum between ``0011`` and ``1111`` depending on the seed, and it lies
0.02 to 0.4 mV on ``vt``. The lock phase spreads from -16.5 to +19.6 degrees over the seeds
at 0.2 V, which is an offset of up to about 58 mV at the detector output for the Kpd of the
model bench, and it is far smaller at 0.7 V.

Cost and other corners
----------------------

A seed at one amplitude costs 1.3 to 2.2 CPU-minutes when its ripple run is not repeated,
most of it in the ripple run (199 seeded FinFETs, about 15,000 steps of 5 ps). With the ring
sweeps a corner needs about 16 CPU-minutes, above the 15 aimed at, and each repeated ripple
run adds about 1.5 (18.9 at tt with two repeats).

At ss_hot one seed (101) at 0.2 V was run to show that the bench starts there, on the
schematic. The 8 GHz point lies in band 4 at 0.395 V with 1.708 GHz/V. The fundamental on
``vt`` was 1.36 to 1.55 mV, every reading was 11 (``cal_flat``), the spur at ``0011`` was
-45.69 dBc and the lock phase +0.18 degrees. That run took 3.7 CPU-minutes. The whole bench
has not been run at any corner but tt.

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
     - The fundamental of the reference on ``vc`` (up to 9 mV at 0.2 V, seed 101) saturates
       the envelope detector, whose response flattens above about 5 mV, and hides the second
       harmonic that the trim moves.
     - Open. The envelope detector must reject the fundamental (a band-pass at twice the
       reference, for example), or the fundamental must fall well below the second harmonic.
   * - The fundamental sets the spur (-38.2 dBc at 0.2 V, seed 101), 12 dB short of the
       -50 dBc aim.
     - Mismatch. Without mismatch it is 0.14 mV on ``vt``, and with seeds 101 and 303 it is
       2.4 to 3.1 mV. It rises with the complementary tail, so part of it enters through the
       quadrature reference and its switches. Runs of seed 101 at 0.2 V with the shifts kept
       in one block only gave 3.1 to 3.9 mV with ``refiq`` alone, and 0.12 mV, the value
       without mismatch, with ``rcpd`` alone or the phase drivers alone, so the reference
       split's mismatch is the source.
     - Open. The duty correction on each ``refiq`` squarer (review findings R3-4 and R4-5) is
       the first candidate, and the bench must be run again once it is in place.
   * - The ripple run gave up at 5 ps steps at random points.
     - Bench controls behind 100 ohm to 1 kohm with femtofarad loads, and the servo's steep
       edges hung directly on C1, gave the trapezoidal solver picosecond modes.
     - Every control is an ideal source on its pin, the servo acts through a 0.5 ns low-pass,
       and a run that gives up is repeated at 2.5 ps. Two of the eight tt runs, both at 0.7 V,
       still needed the repeat, and the cause at ``ref`` is not found.
   * - The quantizer run stopped at its first strobe.
     - Trapezoidal steps of 20 ps through the comparator's regeneration.
     - The quantizer reads in a short run of its own at 5 ps, apart from the slow envelope run.

Planted fault
-------------

``tests/faults/complementary_phase.patch`` feeds the complementary mixer's reference switches
with ``refi`` and ``refib`` in place of ``refqb`` and ``refq``. The spur row does not catch it,
and no reading of the spur would, because the filter alone keeps even an uncompensated detector
inside -35 dBc.

With the fault, the complementary mixer multiplies ``refi`` by ``divi``. Its mean is largest at
zero phase and has no slope there, so the primary mixer alone must cancel the complementary
tail's extra current. For square phases the balance is 1 - 4p = r (2 + 4p), with p the phase in
periods and r the tail ratio (1.09 at ``0011``), which gives p = -0.141, or -50.8 degrees. The
earlier run on a patched copy printed -49.7 degrees at seed 101. The detector's gain is
unchanged, because both mixers still have slopes of the same sign between -90 and 0 degrees.

At that phase the two mixers no longer switch together. The primary mixer's unequal window
runs for 0.109 of a period from each ``refi`` edge, and the complementary one's for 0.141 of a
period from each ``divi`` edge up to the ``refi`` edge. The output current is then a doublet at
twice the reference, whose component there is 0.64 of a tail current, against 1.27 for the
primary mixer alone in quadrature. The fault removes most of the compensation, but not more
than an uncompensated detector would.

The filter decides the rest. At 500 MHz the detector's output pole (7 kohm with 80 fF, 284 MHz),
C2 against R1 (136 MHz) and the third pole (68 MHz) leave about 140 ohm from the
transconductor's current to ``vt``. The primary mixer alone, about 88 mV at twice the reference
after its output pole and 189 uS, gives about 2.3 mV on ``vt`` and -46 dBc at tt by hand, and the
fault measured 1.2 mV and -51 dBc in the earlier run. The ring's gain is at most 2.46 GHz/V over
the corners (ss_cold), so no corner comes near -35 dBc. The compensation serves the design's
-50 dBc aim and the second harmonic, and the row at -35 dBc is set by the fundamental from
``refiq`` mismatch, which the fault does not raise (it lowers it at seed 101, because the
quadrature phase no longer enters the detector).

The bench's reading misses nothing here that the product would see. The phase servo settles
where the transconductor's mean current is zero, as the loop would, so it lands at the faulted
lock phase. It reads the first four harmonics and keeps the largest, so the sideband at twice the
reference is read. The servo feeds the ripple on C1 back into the divider phase more strongly
than the ring would, but at tt with seed 101 at 0.2 V the servo node carried 4.07 uV at the
reference and 0.53 uV at twice it (1.2 ps and 0.16 ps of delay), about 5 % of the ripple
current at the reference, which is under 0.5 dB.

A figure that does catch the fault is the lock phase (``sch_lock_phase_max_deg``) or the spur at
twice the reference after trim. Neither is a row of the locked configuration, so no
``[[fault]]`` entry uses the patch.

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
       the filter preset as before, and the seven warm-up cycles settle it.
   * - The ripple run at 10 ps steps gives up at 6.5 ns at tt (trouble with ``ref``), with and
       without 20 fF on ``ref``, so the steps stay at 5 ps.
     - Not found.
     - Open. The bench's cost is held by this step (see Cost).
   * - The quantizer run stopped at its first strobe.
     - Trapezoidal steps of 20 ps through the comparator's regeneration.
     - The quantizer reads in a short run of its own at 5 ps, apart from the slow envelope run.
