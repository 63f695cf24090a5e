Envelope detector and quantizer
===============================

During ripple calibration the envelope detector (``envdet``) turns the ripple at twice the reference on the filter node ``vc`` into a DC level ``ved``, and the quantizer (``quant``) compares ``ved`` with a 4-bit ladder level. The logic runs the successive approximation over the ladder code and keeps the trim code with the smallest reading. Both blocks are enabled by ``ed_en`` and draw only leakage when it is low.

Envelope detector
-----------------

The ripple on ``vc`` carries two parts. The second harmonic of the reference is the sideband that the RCPD's complementary tail cancels, and the trim moves it through a null. The fundamental and its odd harmonics come from the duty error of ``refiq``, which the trim can't move, and in the spur bench's tt run it was up to 19 mV on ``vc``, several times the second harmonic. The detector is a synchronous rectifier, so it reads the second harmonic and ignores the fundamental whatever the spread of R and C.

The detector multiplies ``vc`` by a square wave at twice the reference, built from ``divi`` XOR ``divq``. Each half of that square wave lasts a quarter of the reference period, eight ring cycles at 8 GHz, so the square wave repeats exactly every half period. The fundamental and its odd harmonics change sign every half period, so their product with the square wave averages to zero. The second harmonic gives a level proportional to its component in phase with the switching, and the output takes the magnitude of that level, so a trim code on either side of the null reads larger than the null itself.

The signal path has four parts.

1. **Input stage.** 40 fF couples ``vc`` into one side of an NMOS pair whose other side is held at AC ground, so the 0.2 to 0.5 V level of ``vc`` has no effect. PMOS bleeds carry two thirds of each side's 5 uA, so the 120 kohm loads give a gain of about 6 at low frequency. 11 fF on each output adds 60 degrees of lag at 500 MHz, which places the chopper's best phase on the second harmonic (see below).
2. **Demodulator at twice the reference.** The outputs are AC-coupled onto crossing transmission gates driven by the XOR and its complement, and two 4 ns RC sections (150 kohm, 27 fF) smooth the result into a differential level on ``p1f`` and ``m1f``. The coupling blocks the input stage's offset, because a chopper drive a little off 50 % would turn it into a reading.
3. **Chopped gain.** A second set of crossing gates, driven by ``divi``, turns the level into a square wave at the reference, and four differential stages (8 fins into 40 kohm, each AC-coupled to the next) amplify it. A third set, again driven by ``divi``, turns it back into a level on ``p3f`` and ``m3f`` behind 50 kohm and 200 fF. The offsets of these stages become a square wave at the reference, which the last filter removes, so none of them shifts the reading.
4. **Magnitude.** Two NMOS followers on one source node, with a 2.5 uA sink, give the larger of ``p3f`` and ``m3f``. ``ved`` rests near 0.1 V with no ripple, low in the quantizer's ladder, and rises with the in-phase second harmonic of either sign.

Every AC-coupled gate and chopper node returns through 1 Mohm to ``vg``, which a replica of a pair device sets 36 kohm times its current above a gate drive, so the tails keep about 0.1 V at every corner.

The chopper drive is built of FinFETs in the block. A NAND with ``en`` and an inverter give ``di`` from ``divi``, and a NOR with the complement of ``en`` and an always-on pass gate give ``dib``, so the rising edges that start the two halves of each reference period pass two stages each. The same is done for ``divq``. An AOI22 of ``di``·``dqb`` and ``dib``·``dq`` gives the XNOR, and two inverters give the drive and its complement. With ``en`` low all four phases rest low and nothing toggles.

When ``en`` is low, a series switch opens the ``ib`` leg, so the mirror gate falls and every tail, bleed and the sink turn off, and ``vg`` falls to ``vss`` with every node on it. The supply current is then leakage (table below).

============ ========= ===================================================
Port         Direction Function
============ ========= ===================================================
``vc``       in        Filter node, through 40 fF
``divi``     in        Divider phase, in phase with ``refi`` at lock
``divq``     in        Divider phase, a quarter period after ``divi``
``en``       in        Enable, active high
``ib``       in        10 uA bias current, sourced into the block
``ved``      out       Envelope level, drives the quantizer
``vdd``      supply    0.7 V
``vss``      supply    Ground
============ ========= ===================================================

The block contains 87 FinFETs: 5 for bias, 38 in the chopper drive, 5 in the input stage, 24 in the three sets of crossing gates, 12 in the chopped gain and 3 in the magnitude. ``divi`` and ``divq`` each see the gates of one NAND and one NOR (two 1-fin and two 2-fin devices).

================== ============= ===================================================
Device             Fins, length  Reason
================== ============= ===================================================
Enable switch      4, 20 nm SLVT Small drop at -40 C, where an LVT switch took 0.29 V
Bias diode         4, 40 nm      Mirror reference for the 10 uA tails
Input pair         8, 20 nm      About 100 uS at 5 uA a side
Input bleeds       2, 40 nm      Two thirds of each side, so 120 kohm drops 0.2 V
Chopper gates      1 + 1, 20 nm  Transmission gates into 150 kohm or more
Chopped pairs      8, 20 nm      Gain of about 4 into 40 kohm, settled in a tenth of a half period
Gate replica       8, 20 nm      Same device and current density as the input pair
Followers          2, 20 nm      Rest near 0.1 V on a 2.5 uA sink
================== ============= ===================================================

Placing the switching phase
---------------------------

The chopper's output depends on the phase of the second harmonic against the switching. The only edges available are those of ``divi`` and ``divq``, which give the XOR or its complement, 180 degrees apart at twice the reference. The phase is therefore placed with the lag of the input stage.

The second harmonic's phase on ``vc`` is set by the RCPD's output pole (7 kohm and 80 fF), the transconductor and the filter. It was read from the spur bench's ripple deck (``ripple_deck`` of the spur bench at commit 9826596, seed 303, 0.2 V peak to peak, the filter preset at each corner's lock point from the closed-loop note's corner table, stopped after code ``0001``), on the schematic, with the former detector on ``vc``. The five corners cover every combination of ``rfac`` and ``cfac`` at 0.8, 1.0 and 1.2, so R·C spans 0.64 to 1.44. Each phase is the angle of ``A cos(2w(t - te) + phase)``, with ``te`` the rising edge of ``divi``, modulo 180 degrees.

The chopper's best phase at each corner comes from a run of the envelope detector bench's stimulus at commit f8249e0, with a 1 mV tone at twice the reference first in cosine and then in sine phase, read on ``p3f`` less ``m3f``.

========= ====== ================ ================ ============= ============== ============== =========
Corner    R·C    2nd harmonic at  Trim's step      Chopper's     Mismatch to    Mismatch to    Loss of
                 ``0000`` (deg)   0000 to 0001     best phase    ``0000``       the step       reading
                                  (deg)            (deg)         (deg)          (deg)          (dB)
========= ====== ================ ================ ============= ============== ============== =========
tt        1.00   143.0            137.0            136.7         +6.3           +0.3           0.00
ss_hot    1.44   135.4            118.0            142.8         -7.4           -24.8          0.84
ss_cold   0.96   145.8            146.8            136.1         +9.7           +10.7          0.15
ff_cold   0.64   122.1            167.0            134.5         -12.4          +32.5          1.48
ff_hot    0.96   144.5            143.8            136.8         +7.7           +7.0           0.06
========= ====== ================ ================ ============= ============== ============== =========

The loss is the reading's fall for the trim's step against a step on the best phase, 20 log10 of the cosine of the mismatch. The worst mismatch is 32.5 degrees, at ff_cold against the trim's step, which costs 1.48 dB, within the 3 dB allowed. Against the second harmonic at code ``0000`` the mismatch is at most 12.4 degrees. The chopper's best phase moves by only 8 degrees over the corners, and the spread comes from ``vc``, whose trim step moves from 118 degrees at the largest R·C to 167 degrees at the smallest. Before the 11 fF were added, the best phase lay at 86 degrees at tt, 51 degrees from the trim's step.

The ff_cold run of the chopper's phase stopped at 5 ps steps and was made at 2.5 ps.

Sizing the gain
---------------

One quantizer step is 20 mV at tt, so the change of ``ved`` between adjacent trim codes must be at least 60 mV. The change on ``vc`` comes from two whole ripple runs at tt with seed 303 (``ripple_deck`` at commit 9826596, all five codes), on the schematic. The table gives the second harmonic on ``vc`` at each code and its component along the chopper's best phase at tt (136.7 degrees), whose size is what the detector reads.

========== ====== ================ ================= ================= ==================
Amplitude  Code   2nd harmonic     Phase (deg)       In-phase size     Change from the
                  on ``vc`` (mV)                     (mV)              code before (mV)
========== ====== ================ ================= ================= ==================
0.2 V      0000   2.548            +143.0            2.533
0.2 V      0001   1.634            +146.4            1.611             0.922
0.2 V      0011   0.514            +154.4            0.490             1.121
0.2 V      0111   0.131            -86.6             0.095             0.394
0.2 V      1111   0.314            -57.4             0.305             0.209
0.7 V      0000   1.184            +150.5            1.150
0.7 V      0001   0.443            -178.0            0.312             0.838
0.7 V      0011   0.699            -62.5             0.660             0.349
0.7 V      0111   1.054            -50.7             1.045             0.385
0.7 V      1111   1.114            -48.1             1.110             0.065
========== ====== ================ ================= ================= ==================

The bench measures 186 mV of ``ved`` for each mV of in-phase second harmonic at tt, from a 0.5 mV tone. The detector's own transfer flattens above about 0.6 mV, because the last chopped stage's swing caps ``ved`` near 250 mV (``tb_envdet`` below). Read through that transfer, the null at 0.2 V (``0111``) is 70 mV below ``0011`` and 35 mV below ``1111``, and the null at 0.7 V (``0001``) is 73 mV below ``0000`` and 47 mV below ``0011``. Two of the four steps beside a null therefore meet the three quantizer steps, and the other two give about two steps, so calibration picks the null in these cases but with less than the margin asked for. The step from ``0111`` to ``1111`` at 0.7 V (0.065 mV) can't be resolved, but it lies away from the null, where the trim's effect has nearly stopped. The shortfall is an open item (see the limits).

Results
-------

The figures below come from the ``envdet`` command bench (``python3 -m kasro.bench envdet --corner CORNER``, one corner at a time on one core) at commit f8249e0, on the schematic.

The bench drives ``divi`` and ``divq`` from sources with 25 ps edges through inverters sized as the retimer's outputs (4 and 3 fins), with 2 fF and 1 fF of other load. ``vc`` sits at 0.35 V behind 200 ohm and 100 fF. ``ib`` comes from an ideal 10 uA source through an 8-fin PMOS mirror, so that the bias leg has a real compliance when ``en`` drops. The run has four segments: no ripple (60 ns), a 0.5 mV tone at the reference (60 ns), duty-error pulses (90 ns) and a 0.5 mV tone at twice the reference (150 ns). The tones have the phases of the fundamental and of the trim's step in the tt ripple run (-28 and 137 degrees). The pulses alternate in sign on every edge of ``divi`` and pass two 0.73 ns poles, which gives 18.9 mV at the reference and 3.3 mV at three times it on ``vc``, as in the tt ripple run at 0.2 V before duty correction. Each reading is the mean of ``ved`` over the last three reference periods of its segment, and a reading that moved more than 1.5 mV in the 20 ns before fails the bench.

``sch_ed_fund_rejection_db`` is the smaller of two ratios, in dB. The first is the change of ``ved`` from the reading with no ripple for the tone at twice the reference, over the size of that change for the tone at the reference. The second is the same with the duty-error pulses in place of the tone at the reference. A change smaller than 0.1 mV is taken as 0.1 mV, so a ratio reads at most about 60 dB. The gain is the change for the tone at twice the reference divided by its amplitude on ``vc``. The supply currents are the means of the block's ``vdd`` current, with ``en`` high over the segment without ripple and with ``en`` low over 10 ns of a second run with the phases still running.

======== ========== ========== ============== ======== ======== ========= ======== ======== ========== ========
Corner   Tone (dB)  Pulses     ``fund_rej``   Gain     ``ved``  Settling  ``vdd``  ``ib``   ``vdd``    CPU
                    (dB)       (dB)           (mV/mV)  empty    (ns)      on (uA)  (uA)     off (nA)   (min)
                                                       (mV)
======== ========== ========== ============== ======== ======== ========= ======== ======== ========== ========
tt       59.4       34.2       34.2           186      117.7    89.6      61.2     10.1     84         1.37
ss_hot   50.2       50.2       50.2           65       137.8    103.3     60.9     10.1     229        1.48
ss_cold  54.7       22.8       22.8           109      86.5     83.4      55.3     9.9      66         1.48
ff_cold  60.3       50.6       50.6           208      98.8     63.1      61.6     10.1     80         3.15
ff_hot   60.6       49.9       49.9           214      160.3    87.1      68.2     10.3     428        1.52
======== ========== ========== ============== ======== ======== ========= ======== ======== ========== ========

A rejection near 60 dB at tt and the ff corners, and 50 dB at ss_hot, is the 0.1 mV floor: the reading moved by less than that. Settling is the time after the tone at twice the reference starts until ``ved`` stays within 2 mV of its reading, far inside the 544 cycles (2.2 us) of ``CALWAIT``. With the 10 uA bias leg the block takes about 50 uW at tt.

The row ``ed_fund_rejection`` (at least 20 dB) holds at every corner. ss_cold has the least margin, and its reading of the pulses is 2 mV. The ff_cold run gave up at 5 ps steps at the first ``divq`` edge of the pulse segment and ran again at 2.5 ps, so it took 3.15 CPU-minutes, over the bench's 2 CPU-minutes a corner. The other corners took 1.37 to 1.52 CPU-minutes.

``benches/tb_envdet.sp`` (``python3 -m kasro.bench tb_envdet --corner tt`` at commit f8249e0, 1.93 CPU-minutes, schematic) steps a tone at twice the reference, at the tt phase of the trim's step, through 0, 0.25, 0.5, 1 and 2 mV, 80 ns a level, and then removes it.

====== ======= ======= ======= ======= ======= ============
Corner 0 mV    0.25 mV 0.5 mV  1 mV    2 mV    After (mV)
       (mV)    (mV)    (mV)    (mV)    (mV)
====== ======= ======= ======= ======= ======= ============
tt     116.5   155.8   203.1   238.6   249.9   119.6
====== ======= ======= ======= ======= ======= ============

The reading grows about linearly to 0.5 mV and flattens above it. ``ved`` was back at 119.6 mV, 3.1 mV above its empty level, 80 ns after the tone stopped.

A run of the bench's stimulus with the 0.5 mV tone at twice the reference held on and the duty-error pulses added (schematic, tt, commit f8249e0) shows how much a large fundamental compresses the reading. ``ved`` read 210.1 mV with the tone alone, 202.6 mV with 18.9 mV of pulses at the reference and 195.0 mV with 43.7 mV, so the reading of the second harmonic falls by 8 and 16 %. 43.7 mV is the fundamental that the phase run at ff_cold left on ``vc`` at 0.2 V. The same run at ff_cold stopped at 5 ps steps and was not repeated.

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

Quantizer results
-----------------

These figures come from ngspice 45 runs of ``benches/tb_quant.sp`` on the schematic, with the header that ``python3 -m kasro.spice FOLDER --corner CORNER`` writes, made before the detector was redesigned. The quantizer has not changed since.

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

The gain spreads from 65 mV/mV at ss_hot to 214 mV/mV at ff_hot. At ss_hot a change of 0.93 mV of in-phase second harmonic is needed for three quantizer steps, and the only ss_hot ripple run read 0.26 mV between ``0000`` and ``0001``, so calibration at ss_hot resolves codes only where the trim moves the second harmonic more than that. This is an open item.

The rejection of the duty-error pulses rests on the two halves of the chopper drive matching within a few picoseconds. In 24 ns runs of the bench's stimulus at commit f8249e0, the drive's edges differed by up to 4 ps between the halves at tt and ss_cold, and the bench's ``divi`` was high for 1.7 ps less than half a period. The retimer's own edges have not been run with this block, and no mismatch run has been made, so the ss_cold margin of 2.8 dB is the figure to watch.

The followers' offset moves the null by about 0.02 mV of second harmonic (10 mV over 410 mV/mV), and the offsets of the input stage and the chopped stages are blocked or chopped away. A mismatch run has not been made.

The reading flattens about 0.6 mV of in-phase second harmonic above the null at tt, near 250 mV (ladder code 10), so codes further from the null read alike. Calibration needs only the codes beside the null, but the flattening is what leaves two of the four steps beside the nulls short of three quantizer steps. A larger swing in the last chopped stage would widen the range.

The settling after ``en`` rises has not been run. The coupling nodes have time constants of 20 to 50 ns (1 Mohm with 20 to 50 fF), so they settle within about 0.3 us, inside the 2.2 us of ``CALWAIT``.

The spur bench connects ``envdet`` by port name and needs ``divi`` and ``divq`` in its ripple deck and in its replay deck. The replay must keep each code's period in phase with ``divi``, because the reading now depends on the phase of the second harmonic against the switching.

Design notes
------------

Each row is a failure met while designing the detector, its cause and the fix. The first four rows belong to the former detector, an AC-coupled two-stage amplifier into a peak detector, which this design replaces.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Former detector: 2-fin stage PMOS devices left each stage at about 5 uA as a plain inverter.
     - They could not carry the 10 uA tail, which fell into triode with 36 mV across it.
     - 8-fin PMOS devices with the tail at 10 uA, which tripled the reading for 1 mV at ss_hot.
   * - Former detector: 40 fF between the stages cut the first stage's gain at 500 MHz to about 2.3.
     - The first stage drove the coupling capacitor.
     - 10 fF with a 2 Mohm feedback resistor.
   * - Former detector: with a 1 pF hold and a 1-fin sink, ``ved`` still fell 300 ns after ``en`` rose.
     - The hold's discharge was too slow.
     - A 2-fin sink, 300 fF of hold and a 100 kohm, 300 fF smoothing filter.
   * - Former detector: calibration read every code equal in 4 of 8 cases at tt in the spur bench.
     - The fundamental from ``refiq``'s duty error (up to 5 mV on ``vt``) saturated the peak detector above about 5 mV and hid the second harmonic, and no R and C selection holds 20 dB over R·C from 0.64 to 1.44.
     - This synchronous rectifier.
   * - A transient of the new block stopped with "Timestep too small" at the first ``divq`` edge at 10 ps largest step, with Gear as well as trapezoidal integration.
     - Not found. It needs the phase gates and the rest of the block together, and neither the drivers nor the block alone show it.
     - 5 ps steps, with a retry at 2.5 ps, which ff_cold needs.
   * - The first version read only 2.5 mV of ``ved`` for 1 mV of second harmonic at tt.
     - Two followers on one node form a soft maximum, whose output grows with the square of a difference below about 50 mV, and the chain gave only 32 mV of difference for 1 mV.
     - Bleeds in the input stage and four chopped stages, which give about 410 mV of difference for 1 mV at tt.
   * - The reading of the second harmonic settled with about 60 ns of time constant.
     - AC coupling after the modulator at the reference acted as a switched capacitor between ``p1f`` and ``m1f``, and 300 kohm into a 23 fF and 200 fF ladder loaded itself.
     - The modulator's gates drive the first chopped pair directly, and the two sections are equal (150 kohm, 27 fF).
   * - The chopper's best phase lay 50 degrees from the trim's step on ``vc`` at tt, which cost 37 % of the reading.
     - The input stage had only 7 degrees of lag at 500 MHz, and the XOR edges allow only 0 or 180 degrees.
     - 11 fF on the input stage's outputs, which adds about 53 degrees.
   * - With ``en`` low the block drew 118 nA at tt with the phases parked.
     - A resistor divider switched at its foot held ``vg``, and every AC-coupled node on it, at 0.68 V.
     - ``vg`` comes from a replica leg that stops with the bias, so it falls to ``vss``.
   * - At ss_cold the gain was 16 mV/mV against 221 at tt.
     - The LVT enable switch dropped 0.29 V and starved the reference at 5.9 uA, and the divider left ``vg`` at 0.43 V, so the tails sat in triode.
     - A 4-fin SLVT switch, and ``vg`` from the replica of a pair device.
   * - A 2-fin pull-down in the ``divq`` NOR evened the chopper drive's halves in a short run but cut the rejection of the duty-error pulses at tt from 34 to 17 dB.
     - The pulses sit on the edges of ``divi``, so a picosecond between the halves of the drive turns them into a reading, and the errors of the two pairs of edges partly cancel.
     - The pull-down is back at 1 fin. The dependence is listed under the limits.
   * - The bench's reading of the second harmonic had not settled within 100 ns at tt and 120 ns at ss_hot.
     - The two RC sections and the last filter scale with R·C.
     - The segment lasts 150 ns.

The quantizer testbench stops with "Timestep too small" at the ``clk`` node whenever the largest time step is 7 ps or more. Neither a 1 kohm source with 2 fF on the node in place of 200 ohm, nor Gear integration in place of trapezoidal, nor a larger ``gmin`` or ``rshunt`` removed it. Resets on the comparator's inner nodes, a NOR output latch, 2 fF on the tail node or on the strobe node, a wider strobe gate and an inverter in place of the NAND did not remove it at a 20 ps step either. With a 5 ps step the testbench runs at tt, ss_hot, ss_cold and ff_hot in about 3 minutes, but at ff_cold it still stops at 17 ns, and it finishes only with a 2 ps step, in about 10 minutes. The cause is not known. Until it is, you should run any deck that contains ``quant`` with a largest step of 2 ps or less and check that it reached its stop time.
