Closed loop
===========

``blocks/kasro.sp`` joins the fourteen leaf blocks into the synthesiser. Every net between
two blocks carries the same ``{cw}`` wire load as the nets inside them, and nothing but the
blocks' own devices stands between them. The loop locks with ``refi`` aligned to ``divi``.
A later reference edge (``divi`` early) gives a negative phase error and slows the ring.

Loop filter
-----------

The filter was placed from the gains that the block benches measured at tt, after review
finding DR-1. The crossover is 8.5 MHz, the zero sits at an eighth of it and the third pole
at eight times it. C2 adds a ripple pole at sixteen times the crossover.

.. list-table::
   :header-rows: 1

   * - Input
     - Value at tt
     - Run
   * - Kpd
     - 0.163 V/rad
     - ``benches/tb_rcpd.sp``, scaled to the bias block's currents (schematic)
   * - gm
     - 189 uS
     - ``benches/tb_bias.sp`` (schematic)
   * - Kvco, 8 GHz band
     - 1.76 GHz/V
     - ``loop`` bench, band 8 (schematic)
   * - RCPD output pole
     - 290 MHz
     - small-signal run of ``rcpd`` (schematic)

``python3 -m kasro.loopfilter --kpd 0.163 --gm 189e-6 --kvco 1.76e9 --pd-pole 290e6
--rout 1e6`` gives R1 = 5.02 kOhm, C1 = 29.9 pF, C2 = 233 fF, R3 = 10 kOhm and
C3 = 234 fF, and with them a closed-loop bandwidth of 12.5 MHz and 0.86 dB of peaking in the
continuous-time model. These two figures are the model's, not the specification's rows,
which come with the sampled loop model.

Lock bench
----------

The ``loop`` bench runs the whole deck at one corner. It first measures the ring alone in a
binary search for the band whose frequency at ``vmid`` lies nearest 8 GHz, and reads the
ring's gain there. The loop then starts with ``hold`` asserted, so ``vc`` and ``vt`` sit at
``vmid`` (the filter capacitors are preset there) while the reference splitter, the detector
and the divider settle for four reference cycles. A first run of those cycles gives the
phase of ``divi`` at the end of the hold. The second run delays the reference's start so
that the loop starts 10 degrees off when ``hold`` is released, with the sign that pulls ``vt``
the same way as the ring's own frequency error, and runs 84 reference cycles in all. The
loop counts as locked when the phase error of every later cycle stays within 0.5 degree
(5 % of the step) of its mean over the last 20 cycles, for at least 20 cycles.

Logic inputs are driven through 1 kOhm with 20 ps edges, the sampler's clock inputs load
``ckp`` and ``ckn`` with 30 fF each, and the envelope detector and quantizer are disabled, as
they are after calibration. The frequency detector is enabled, as the logic leaves it.

Results
-------

These figures come from the ``loop`` bench in the ``signoff run`` of this tree, on the
schematic. Each corner ran the whole transistor deck (440 FinFETs) for 84 reference cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Error at release (degrees)
     - Final mean (degrees)
     - Spread of the last 20 cycles (degrees)
     - Locked
     - Power (mW)
     - CPU-minutes
   * - tt
     - 8
     - -14.9
     - -1.0
     - 0.49
     - yes, settled 218 ns after release
     - 3.36
     - 45.7
   * - ss_hot
     - 2
     - 3.9
     - 6.4
     - 2.7
     - no
     - 2.34
     - 45.5
   * - ss_cold
     - 5
     - 7.0
     - 4.3
     - 5.2
     - no
     - 2.41
     - 47.1
   * - ff_cold
     - 13
     - -14.3
     - -1.3
     - 0.66
     - yes, settled 238 ns after release (2 ps steps)
     - 5.02
     - 59.9
   * - ff_hot
     - 10
     - -18.4
     - 0.0
     - 0.13
     - yes, settled 122 ns after release
     - 4.91
     - 48.6

The error at release differs by 3 to 8 degrees from the 10 degrees asked for, because the
two runs do not agree exactly on the phase of ``divi`` at the end of the hold. At ss_hot and
ss_cold the preset ``vt`` (``vmid``) lies 55 and 67 mV below the locked point, so the loop
must also pull in a frequency error of about 100 MHz, and the tail that the filter zero sets
has not decayed within 84 cycles. A longer run, or a preset nearer the locked point, is the
next step there.

Bringing the loop up
--------------------

The loop was first closed with every block on transistors except ``refiq`` and ``fd``, whose
files did not exist yet, on the behavioural views in ``behav/analog.sp``. A loop built only
of behavioural views was not run, because the transistor blocks arrived together. Each
failure met on the way is listed below with its cause and fix.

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
     - The shift is the wanted error less the measured one. That run, with ``refiq`` and
       ``fd`` on behavioural views, still locked after about 60 cycles.
   * - The power reading failed at the end of the run.
     - The averaging window ended at the nominal stop time, a rounding step past the last
       time point.
     - The window ends at the last time point.
   * - With ``refiq`` on transistors the loop did not lock. The phase error ran away at
       1.5 degrees a cycle and ``vc`` drifted as if the detector had no gain.
     - ``refiq`` gave Q from the high-pass branch, 90 degrees ahead of I, while the divider's
       Q lags its I. The complementary mixer then cancelled the primary mixer's average
       output. The behavioural ``refiq`` had Q lagging, which hid the slip.
     - ``refiq`` takes I from the high-pass and Q from the low-pass branch (see the
       reference splitter's note).
   * - The loop started 19 degrees off, not 10.
     - The reference was shifted by its SIN phase, so the input coupling started from a
       charge that depended on the shift, and ``refi`` moved by several degrees between the
       two runs.
     - The reference is shifted by delaying its start, so both runs start from the same
       charge.
