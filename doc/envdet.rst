Envelope detector and quantizer
===============================

During ripple calibration the envelope detector (``envdet``) turns the reference ripple on the filter node ``vc`` into a DC level ``ved``, and the quantizer (``quant``) compares ``ved`` with a 4-bit ladder level. The logic runs the successive approximation over the ladder code and keeps the trim code with the smallest reading. Both blocks are enabled by ``ed_en`` and draw only leakage when it is low.

Envelope detector
-----------------

A 40 fF capacitor couples ``vc`` into two gain stages. Each stage is an inverter whose NMOS returns to ground through a 10 uA tail mirrored from ``ib``, and each is self-biased by a feedback resistor (1 Mohm, then 2 Mohm), so the DC level of ``vc`` (0.2 to 0.5 V) has no effect. The second stage is coupled through 10 fF. An NMOS follower into a small sink forms a peak detector on a 300 fF hold capacitor, and a 100 kohm, 300 fF low-pass smooths the droop before ``ved``.

``ved`` rises with the ripple amplitude. The response is steep for small ripple and flattens above about 5 mV, which suits a search for the minimum. An AC run at tt gives about 47 dB of gain at 500 MHz from ``vc`` to the second stage output.

When ``en`` is low, a series switch opens the ``ib`` leg, the mirror gate falls and every tail and the sink turn off. The ``ib`` pin then rises to the compliance limit of the bias source. The DC supply current is then 0.95 nA at tt. The hold capacitors recharge toward ``vdd`` through the follower after ``en`` drops, so a transient run still shows 100 to 260 nA of charging current 200 ns later.

Runs at tt with ``vc`` held at 0.2 V and at 0.5 V give the same readings as at 0.35 V to within 0.1 mV.

After ``en`` rises, ``ved`` settles within about 250 ns, which is inside the 128 reference cycles that calibration waits before the first reading.

============ ========= ===================================================
Port         Direction Function
============ ========= ===================================================
``vc``       in        Filter node, through 40 fF
``en``       in        Enable, active high
``ib``       in        10 uA bias current, sourced into the block
``ved``      out       Envelope level, drives the quantizer
``vdd``      supply    0.7 V
``vss``      supply    Ground
============ ========= ===================================================

The block contains 10 FinFETs.

================== ============= ===================================================
Device             Fins, length  Reason
================== ============= ===================================================
Bias diode         4, 40 nm      Mirror reference for the 10 uA tails
Enable switch      2, 20 nm      Small drop in the 10 uA leg
Stage PMOS         8, 40 nm      Carries the tail current with the tail saturated
Stage NMOS         4, 40 nm      Cascodes the tail
Stage tail         4, 40 nm      10 uA, a 1:1 copy of the reference
Follower           1, 20 nm      Small load on the second stage
Sink               2, 40 nm      About 2 uA, so the hold node follows a falling ripple
================== ============= ===================================================

Quantizer
---------

The quantizer is a PMOS-input StrongARM comparator, because ``ved`` and the ladder levels lie between 40 and 350 mV. A NAND of ``clk`` and ``en`` drives the tail and the output resets, so the comparator evaluates while ``clk`` is high and stays in reset while ``en`` is low. A cross-coupled inverter pair with ratioed set and reset pull-downs holds ``qout`` between strobes. ``qout`` is high when ``ved`` is above the selected level at the rising edge of ``clk``.

The ladder is a binary-weighted resistor network (800, 400, 200 and 100 kohm legs, with 400 kohm to ``vdd`` and 44.4 kohm to the footer). Each ``dac`` bit drives its leg through two inverters, and every leg returns through an 8-fin footer switched by ``en``. The level for code ``n`` is ``vdd*(2 + n)/35``, which is 40 to 340 mV in 20 mV steps at tt. A 20 fF capacitor on the level node absorbs the comparator kickback. With the 23 kohm source resistance of the ladder its time constant is about 0.5 ns. The logic must set ``dac`` at least 2 ns before the rising edge of ``clk``, which lets a change of eight steps settle to within 0.1 of a step.

========================= ========= ===================================================
Port                      Direction Function
========================= ========= ===================================================
``ved``                   in        Envelope level
``dac0`` to ``dac3``      in        Ladder code, ``dac3`` is the MSB
``clk``                   in        Strobe, rising edge, 250 MHz at most
``en``                    in        Enable, active high
``qout``                  out       High when ``ved`` is above the level
``vdd``, ``vss``          supply    0.7 V and ground
========================= ========= ===================================================

The block contains 36 FinFETs: 4 in the strobe gate, 16 in the bit drivers, 1 footer, 9 in the comparator and 6 in the output latch. The input pair has 4 fins, which gives about 11 mV of offset sigma by the specification's mismatch rule, against a 20 mV step.

Results
-------

The figures below come from ngspice 45 runs of the testbenches on the schematic, with the header that ``python3 -m kasro.spice FOLDER --corner CORNER`` writes.

``benches/tb_envdet.sp`` holds ``vc`` at 0.35 V behind 200 ohm and 100 fF and adds a 500 MHz ripple that steps from 0 to 1, 2, 5, 10 and 20 mV, 100 ns per step. Each ``ved`` figure is the mean over the last 20 ns of its step. ``ib`` comes from an ideal 10 uA source through a PMOS mirror, so that the bias leg has a real compliance when ``en`` drops. Power includes the 10 uA bias leg.

======== ======= ======= ======= ======= ======= ======= ========== ============
Corner   0 mV    1 mV    2 mV    5 mV    10 mV   20 mV   Power (uW) Ripple on
         (mV)    (mV)    (mV)    (mV)    (mV)    (mV)               ved (mV pp)
======== ======= ======= ======= ======= ======= ======= ========== ============
tt       91      155     220     271     290     294     16.9       0.17
ss_hot   102     119     153     199     227     239     15.7       0.29
ss_cold  50      100     184     253     274     279     10.1       0.10
ff_cold  103     222     296     338     348     350     18.4       0.30
ff_hot   198     233     275     321     343     352     22.8       0.24
======== ======= ======= ======= ======= ======= ======= ========== ============

The rows other than tt were run before ``en`` got its 1 kohm source in the testbench, a change that moves the tt readings by under 1 mV.

With the ripple at 250 MHz (the same deck with the frequency changed), ``ved`` reads 90, 176, 234, 276, 290 and 294 mV at tt and 102, 127, 164, 207, 230 and 240 mV at ss_hot for the same six amplitudes.

``benches/tb_quant.sp`` steps the code from 0 to 15 in 80 ns windows and ramps ``ved`` by 60 mV across each level through 20 kohm and 300 fF, with a 250 MHz strobe. Each threshold is ``ved`` at the rising edge of ``qout``. The ramp moves 3.5 mV per strobe, which sets the resolution of the thresholds.

========= ============ ============= ============== ============= ========== ================
Corner    Code 0 (mV)  Code 15 (mV)  Mean step (mV) Steps (mV)    Power (uW) Off current (nA)
========= ============ ============= ============== ============= ========== ================
tt        42.9         342.8         19.99          20.0          4.1        5.3
ss_hot    42.9         325.4         18.84          16.5 to 20.0  3.2        80
ss_cold   42.9         325.4         18.84          16.5 to 20.0  4.5        1.6
ff_cold   46.5         360.4         20.93          20.0 to 23.5  5.6        34
ff_hot    46.5         360.5         20.93          20.0 to 23.5  4.0        163
========= ============ ============= ============== ============= ========== ================

Every threshold lies 1.4 to 6.3 mV above its nominal level ``vdd*(2 + n)/35`` at these corners, which is the ramp resolution plus the comparator offset. The off current is leakage with ``en`` low and the strobe still running. The ff_cold row comes from a run with a 2 ps largest step (see below).

Limits
------

The detector output saturates above about 10 mV of ripple (5 mV at ff_cold), so larger ripples read as the same code. Calibration needs only the smallest reading, but if every trim code leaves more than about 10 mV of ripple the readings can come out equal, and the logic then flags ``cal_flat``.

At ss_hot a 1 mV ripple moves ``ved`` by 17 mV, which is less than one step. Ripples below 1 mV cannot be told apart there.

The level of ``ved`` with no ripple moves from 50 mV (ss_cold) to 198 mV (ff_hot), while the ladder moves only with ``vdd``. The ladder spans 40 to 340 mV at tt so that every corner stays inside it.

No mismatch run has been made on either block.

Design notes
------------

The first detector had 2-fin stage PMOS devices. They could not carry the 10 uA tail, so the tail fell into triode (36 mV across it) and each stage ran at about 5 uA as a plain inverter. The PMOS was raised to 4 fins and the tail cut to 5 uA, and later the PMOS to 8 fins with the tail back at 10 uA, which tripled the reading for 1 mV of ripple at ss_hot.

With 40 fF between the stages, the first stage drove the coupling capacitor and its gain at 500 MHz fell to about 2.3. A 10 fF capacitor with a 2 Mohm feedback resistor raised the gain of the pair at 500 MHz from 37 dB to 41 dB.

With a 1 pF hold capacitor and a 1-fin sink, ``ved`` was still falling 300 ns after ``en`` rose, and the reading for 2 mV came out below the reading for no ripple. A 2-fin sink with 300 fF of hold and a 100 kohm, 300 fF smoothing filter settles in about 250 ns.

The quantizer testbench stops with "Timestep too small" at the ``clk`` node whenever the largest time step is 7 ps or more. Neither a 1 kohm source with 2 fF on the node in place of 200 ohm, nor Gear integration in place of trapezoidal, nor a larger ``gmin`` or ``rshunt`` removed it. Resets on the comparator's inner nodes, a NOR output latch, 2 fF on the tail node or on the strobe node, a wider strobe gate and an inverter in place of the NAND did not remove it at a 20 ps step either. With a 5 ps step the testbench runs at tt, ss_hot, ss_cold and ff_hot in about 3 minutes, but at ff_cold it still stops at 17 ns, and it finishes only with a 2 ps step, in about 10 minutes. The cause is not known. Until it is, you should run any deck that contains ``quant`` with a largest step of 2 ps or less and check that it reached its stop time.
