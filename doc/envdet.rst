Envelope detector and quantizer
===============================

During ripple calibration the envelope detector (``envdet``) turns the ripple at twice the reference on the filter node ``vc`` into a DC level ``ved``, and the quantizer (``quant``) compares ``ved`` with a 4-bit ladder level. The logic runs the successive approximation over the ladder code and keeps the trim code with the smallest reading. Both blocks are enabled by ``ed_en`` and draw only leakage when it is low.

Envelope detector
-----------------

The ripple on ``vc`` carries two parts. The second harmonic of the reference is the sideband that the RCPD's complementary tail cancels, and the trim moves it through a null. The fundamental and its odd harmonics come from the duty error of ``refiq``, which the trim can't move, and in the spur bench's tt run it was up to 19 mV on ``vc``, several times the second harmonic. The detector is a synchronous rectifier, so it reads the second harmonic and ignores the fundamental whatever the spread of R and C.

The detector multiplies ``vc`` by a square wave at twice the reference, built from ``divi`` XOR ``divq``. Each half of that square wave lasts a quarter of the reference period, eight ring cycles at 8 GHz, so the square wave repeats exactly every half period. The fundamental and its odd harmonics change sign every half period, so their product with the square wave averages to zero. The second harmonic gives a level proportional to its component in phase with the switching, and the output takes the magnitude of that level, so a trim code on either side of the null reads larger than the null itself.

The signal path has four parts.

1. **Input stage.** 40 fF couples ``vc`` into one side of an NMOS pair whose other side is held at AC ground, so the 0.2 to 0.5 V level of ``vc`` has no effect. PMOS bleeds carry two thirds of each side's 5 uA, so the 120 kohm loads give a gain of about 6 at low frequency. 11 fF on each output adds 60 degrees of lag at 500 MHz, which places the chopper's best phase on the second harmonic (see below).
2. **Demodulator at twice the reference.** The outputs are AC-coupled onto crossing transmission gates driven by the XOR and its complement, and two 2.7 ns RC sections (100 kohm, 27 fF) smooth the result into a differential level on ``p1f`` and ``m1f``. The coupling blocks the input stage's offset, because a chopper drive a little off 50 % would turn it into a reading.
3. **Chopped gain.** A second set of crossing gates, driven by ``divi``, turns the level into a square wave at the reference, and four differential stages (8 fins into 65 kohm, each AC-coupled to the next) amplify it. A third set, again driven by ``divi``, turns it back into a level on ``p3f`` and ``m3f`` behind 50 kohm and 50 fF. The offsets of these stages become a square wave at the reference, which the last filter removes, so none of them shifts the reading.
4. **Magnitude.** Two NMOS followers on one source node, with a 2.5 uA sink, give the larger of ``p3f`` and ``m3f``. ``ved`` rests near 0.1 V with no ripple, low in the quantizer's ladder, and rises with the in-phase second harmonic of either sign.

Every AC-coupled gate and chopper node returns through 1 Mohm to ``vg``, which a replica of a pair device sets 36 kohm times its current above a gate drive, so the tails keep about 0.1 V at every corner.

The chopper drive is built of FinFETs in the block. A NAND with ``en`` and an inverter give ``di`` from ``divi``, and a NOR with the complement of ``en`` and an always-on pass gate give ``dib``, so the rising edges that start the two halves of each reference period pass two stages each. In each NAND and NOR the ``en`` device sits at the rail and the phase device at the output, so the node between them is held by the ``en`` device while the block is on. The same is done for ``divq``. An AOI22 of ``di``·``dqb`` and ``dib``·``dq`` gives the XNOR, and two inverters give the drive and its complement. With ``en`` low all four phases rest low and nothing toggles.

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
Chopped pairs      8, 20 nm      Gain of about 6 into 65 kohm, settled in a fifth of a half period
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

The ff_cold run of the chopper's phase stopped at 5 ps steps and was made at 2.5 ps. The phase runs were not repeated after the phase gates' ``en`` devices moved to the rails and the chopped loads were raised. Neither change touches the input stage, and a picosecond of drive timing is 0.18 degrees at twice the reference.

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

These changes of the in-phase size were read with the former gain, which left two of the four steps beside a null short of three quantizer steps at tt and needed 0.93 mV of second harmonic for three steps at ss_hot. The merged blocks' spur runs showed a step of only 0.26 mV between ``0000`` and ``0001`` at ss_hot, so the gain is now sized on that step. The four chopped stages carry 65 kohm loads in place of 40 kohm, and the bench reads a 0.26 mV tone at twice the reference directly. At ss_hot that tone moves ``ved`` by 3.6 ladder steps (results below), so one quantizer step is less than a third of the smallest code step at the corner with the least gain.

The reading is not linear over the whole range. The last chopped stage and the followers cap ``ved`` about 200 mV above its empty level at tt. There a 0.26 mV tone reads 182.0 mV above the empty level and a 0.5 mV tone 199.9 mV, less than a ladder step more, so codes whose in-phase second harmonic lies above about a quarter of a millivolt read alike at tt. Calibration needs only the codes beside the null to differ, and those differ whenever the null lies below that level. In the 0.7 V case of the table above, the null at 0.31 mV would read within a ladder step of ``0011`` at 0.66 mV at tt with this gain (see the limits).

Mismatch and the duty-error pulses
----------------------------------

With the former two sections, a seed's rejection of the duty-error pulses fell as low as 11.6 dB (ss_cold, seed 101), and the reading fell with the pulses where it should have risen. Hand runs of the bench's seeded deck at commit c335eee (70 ns without ripple, then 120 ns of pulses, ss_cold, on the schematic) with the internal nodes saved, and with the seed's draws kept on chosen devices only, gave these means over the last reference period of each part.

=========================================== ============================ ============================ =======================
Devices seeded (seed 101)                   ``p1f`` - ``m1f`` (mV)       ``p3f`` - ``m3f`` (mV)       ``ved`` (mV)
                                            empty, pulses                empty, pulses                empty, pulses
=========================================== ============================ ============================ =======================
None                                        0.000, -0.204                0.0, -33.9                   86.4, 88.2
All                                         -0.067, -0.166               -132.2, -14.6                115.1, 73.8
Input stage only                            -0.001, -0.104               -1.5, -12.1                  86.5, 85.7
All but the input stage                     -0.068, -0.178               -135.1, -13.1                116.4, 73.5
All, with four sections                     -0.067, -0.075               -127.3, -142.2               112.5, 119.5
=========================================== ============================ ============================ =======================

The seed leaves an offset of -0.067 mV on ``p1f`` less ``m1f``, from the devices outside the input stage, and the chopped gain carries it to -132 mV on ``p3f`` less ``m3f``, which lifts ``ved`` by 29 mV. The pulses' 18.3 mV at the reference pass the input stage as 75 mV on ``o1a`` less ``o1b``, and the two sections left 1.86 mV of it on ``p1f`` less ``m1f`` (tt, without mismatch, 1.67 mV at ss_cold). The modulator at the reference turns that into a tone at twice the reference, which drives the chopped stages into limiting. Limiting squeezes the seed's offset from -132 to -15 mV, and ``ved`` falls by 41 mV, which is read as a 41 mV change for the pulses. Without mismatch there is no offset to squeeze, so the nominal reading hardly moved.

Four sections of the same size in place of two leave about 0.3 % of the fundamental, and the chopped stages then stay linear. The same seed then read 7.0 mV more with the pulses, about 27 dB against the former block's 156 mV for the 0.5 mV tone at ss_cold, and the offset on ``p3f`` less ``m3f`` grew a little instead of collapsing. The four sections were not kept, because the limiting had also hidden a leak without mismatch. In the hand run above without mismatch, the pulses moved ``p1f`` less ``m1f`` by -0.204 mV at ss_cold, and limiting read it as 1.7 mV. With four sections the bench read the pulses 36.7 mV above the empty level at ss_cold (``python3 -m kasro.bench envdet --corner ss_cold`` at commit 34e6ae1, schematic, 12.3 dB), and the row ``ed_fund_rejection`` failed there while tt passed at 47.1 dB. The two sections therefore pass that row only because the chopped stages limit, and the same limiting squeezes a real second harmonic whenever the fundamental is large.

The leak at ss_cold without mismatch was not traced. It is 0.3 % of the 65 mV of fundamental on ``x1a`` less ``x1b``, and a chopper drive whose halves differ by a few picoseconds would give a leak of that kind, the sensitivity that the design notes record for the ``divq`` NOR, but that was not tested. The seeds show a second leak (see Limits).

Creep of the pulses' reading
----------------------------

With two sections the reading of the pulses crept for longer than the bench's segments. In a hand run of the bench's deck at commit c335eee (tt, no mismatch, internal nodes saved), the common mode of ``p3f`` and ``m3f`` fell from 347.9 to 338.7 mV when the pulses started and drifted back, 338.66 mV at 88 ns and 341.89 mV at 184 ns, a time constant of about 220 ns. ``ved`` follows that common mode through the followers, and it rose 3.3 mV over the same 96 ns. The slow node is the output demodulator's coupling, ``x3a`` and ``x3b``, whose common mode returns to ``vg`` through the two 1 Mohm resistors while the switches share it with ``p3`` and ``m3``. Limiting in the chopped stages shifts that common mode.

With four sections the chopped stages no longer limit, and in the same run the common mode stayed within 0.17 mV (347.60 to 347.77 mV). What remained was the slow return of the input gates ``a`` and ``b`` (1 Mohm with 40 fF, about 40 ns) and of ``x1a`` and ``x1b`` (1 Mohm with 50 fF, about 50 ns), which a shift of gate charge at the pulses' start disturbs, and ``ved`` moved 0.8 mV over the last 48 ns of the pulses. The creep is therefore a product of the limiting, and it stays in the kept block with the two sections. The bench's pulse segment of 120 ns and its settling test of 2 mV in 20 ns hold it. In the tt hand run with two sections, ``ved`` still changed by 0.2 to 0.4 mV every 8 ns over the last 80 ns without shrinking, which a reading from a settling exponential (``kasro/settling.py``) refuses, so the bench keeps its former reading.

Results
-------

The figures below come from the ``envdet`` command bench (``python3 -m kasro.bench envdet --corner CORNER``, one corner at a time on one core), on the schematic. ss_cold, ff_cold and ff_hot were run at commit 0d078d3, and ss_hot and tt at commit 7009626, whose only change lengthens the largest tone's segment from 60 to 90 ns after ss_hot failed its settling test in 60 ns.

The bench drives ``divi`` and ``divq`` from sources with 25 ps edges through inverters sized as the retimer's outputs (4 and 3 fins), with 2 fF and 1 fF of other load. The first rising edge of ``divi`` comes 0.5 ns after the start, so that the operating point finds every phase gate at a rail. ``vc`` sits at 0.35 V behind 200 ohm and 100 fF. ``ib`` comes from an ideal 10 uA source through an 8-fin PMOS mirror, so that the bias leg has a real compliance when ``en`` drops.

The run has six segments.

=========== =========== =========================================================
Segment     Length (ns) Ripple on ``vc``
=========== =========== =========================================================
none        30          None
fundamental 60          0.5 mV at the reference, at -28 degrees
pulses      120         Duty-error pulses, 18.6 mV at the reference and 3.3 mV at three times it
second      90          0.5 mV at twice the reference, at 137 degrees
step        90          0.26 mV at twice the reference, at 137 degrees
largest     90          2.55 mV at twice the reference, at 137 degrees
=========== =========== =========================================================

The tones have the phases of the fundamental and of the trim's step in the tt ripple run. The pulses last 120 ns because their reading at ff_cold creeps with a time constant of about 35 ns after the first 20 ns. The pulses alternate in sign on every edge of ``divi`` and pass two 0.73 ns poles, as in the tt ripple run at 0.2 V before duty correction. The largest tone is the largest second harmonic on ``vc`` in the spur runs (tt, seed 303, 0.2 V, code ``0000``, 2.548 mV). Each reading is the mean of ``ved`` over the last three reference periods of its segment, and a reading that moved more than 2 mV (a tenth of a ladder step) in the 20 ns before fails the bench.

``sch_ed_fund_rejection_db`` is the smaller of two ratios, in dB. The first is the change of ``ved`` from the reading with no ripple for the 0.5 mV tone at twice the reference, over the size of that change for the tone at the reference. The second is the same with the duty-error pulses in place of the tone at the reference. A change smaller than 0.1 mV is taken as 0.1 mV, so a ratio reads at most the tone's change over 0.1 mV, 66 dB at tt. The gain is the change for the 0.5 mV tone at twice the reference divided by its amplitude on ``vc``. ``sch_ed_steps_per_code_step`` is the change for the 0.26 mV tone in ladder steps of ``vdd``/35. ``sch_ed_ved_largest_mv`` is the reading of the largest tone, and ``sch_ed_largest_steps_below_top`` its distance in ladder steps below the level of code 15, ``vdd``·17/35 (``sch_ed_ladder_top_mv``). ``sch_ed_settle_ns`` is the time until ``ved`` stays within one ladder step of its reading, after the 0.5 mV tone starts and after it falls to 0.26 mV, whichever is longer. The supply currents are the means of the block's ``vdd`` current, with ``en`` high over the second half of the segment without ripple and with ``en`` low over 10 ns of a second run with the phases still running.

The mismatch runs give every FinFET of the block its own ``delvtrand``, drawn with sigma 15 mV/sqrt(nfin) for each of the fixed seeds 101, 202, 303 and 404 (``kasro/mismatch.py``). Each runs 70 ns without ripple and then 120 ns of the duty-error pulses, because the seeds' chopped offsets take about 50 ns to settle from the operating point. The seeded runs stay at 5 ps steps. A trial at 10 ps (commit 69ad02e) ran through at ss_cold but read seed 101 at 153.1 mV without ripple, against 115.1 mV at 5 ps in the run of the table below, and gave 6.1 dB in place of 11.6 dB. At tt the 10 ps runs stopped at 1.5 ns, at the bench's bias mirror node ``pd``. The seed's rejection is the change for the 0.5 mV tone of the run without mismatch over the size of the seed's own change for the pulses. ``sch_ed_fund_rejection_seeds_min_db`` is the smallest over the four seeds.

======= ===== ====== ========== ======= ====== ======= ======= ======= ======== ======= ======== =====
Corner  Tone  Pulses Worst seed Gain    Ladder ``ved`` ``ved`` Steps   Settling ``vdd`` ``vdd``  CPU
        (dB)  (dB)   (dB, seed) (mV/mV) steps  empty   largest below   (ns)     on (uA) off (nA) (min)
                                               (mV)    (mV)    top
======= ===== ====== ========== ======= ====== ======= ======= ======= ======== ======= ======== =====
tt      64.23 42.22  20.7 (101) 400     9.10   117.7   322.4   0.88    22.4     60.88   72.49    4.55
ss_hot  60.99 54.50  29.9 (202) 225     3.63   137.8   328.6   -0.30   30.2     60.54   219.42   4.53
ss_cold 63.88 39.21  11.6 (101) 313     7.27   86.4    251.7   3.75    22.4     54.98   58.07    4.50
ff_cold 39.40 23.38  20.5 (303) 374     8.61   98.8    288.7   3.25    13.9     61.26   68.19    4.56
ff_hot  65.11 27.03  17.9 (202) 361     6.42   160.3   391.7   -1.65   20.3     67.77   416.77   4.40
======= ===== ====== ========== ======= ====== ======= ======= ======= ======== ======= ======== =====

The block is the one measured at commit 592a941, so every figure that both benches print agrees with that run to the last digit, apart from the CPU time. The row ``ed_fund_rejection`` (at least 20 dB) holds at every corner without mismatch, with the least margin at ff_cold (23.4 dB), and the seeds fall to 11.6 dB (ss_cold, seed 101) for the reason described under Mismatch and the duty-error pulses.

The largest tone reads above the ladder's top at the hot corners, 391.7 mV against 357.0 mV at ff_hot and 328.6 mV against 323.0 mV at ss_hot, and at tt it reads 0.88 steps below the top. So the reading does not stay inside the quantizer's span at every corner (see Limits).

A corner takes 4.40 to 4.56 CPU-minutes, against 4.45 to 5.48 at commit 592a941. The largest tone adds 90 ns to the run. The trial blocks described under Mismatch and the duty-error pulses and under Limits, read from settling exponentials with shorter segments, took 2.38 (ss_hot) and 3.03 (tt) CPU-minutes, but the kept block's creep refuses that reading, so the bench keeps its former segments.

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

The reading is linear only up to about a quarter of a millivolt of in-phase second harmonic at tt, and then the chopped stages limit. The bench now reads the largest second harmonic of the spur runs, 2.55 mV, against the level of code 15. Without mismatch that reading lies 3.25 to 3.75 steps below the top at ff_cold and ss_cold, 0.88 steps below it at tt, and 0.30 and 1.65 steps above it at ss_hot and ff_hot, where the empty level is highest (137.8 and 160.3 mV). A seed's offset moves the empty level by tens of millivolts (60.1 to 181.9 mV over the seeds and corners of the table), so with mismatch the limited reading reaches the top at more corners, as seed 303 did at tt in the spur runs. Meanwhile the 0.26 mV tone gives 3.63 steps at ss_hot and 9.10 at tt, a spread of 2.5. So the range item is open: the reading leaves the span at ss_hot and ff_hot, and codes whose in-phase second harmonic lies above about 0.25 mV read alike at tt, ss_cold and ff_cold.

Three causes set the spread of the gain over the corners, and no lever tried removes them together.

* The 11 fF lag that places the switching phase makes the input stage's gain at twice the reference about gm/(2 pi f C) with ``f`` at 500 MHz. Its share, 0.5 at tt, runs from 0.37 at R·C 1.44 to 0.67 at R·C 0.64, so the lag alone spreads the gain by 1.8 between ss_hot and ff_cold.
* The chopped stages' gain is set by the output resistance of the 20 nm pairs more than by their loads. In hand runs of a 0.26 mV tone on the gain-bias trial below, raising the loads of the first three chopped stages from 65 to 75 kohm moved ``p3f`` less ``m3f`` by 3 % at ss_hot, and 40 nm pairs lowered it.
* The bias block's ``ib_ed`` is flat over temperature and inverse to ``rfac`` (about 10.5 uA at tt and 13.2 uA at ff_cold, Bias generator note), while the bench feeds a fixed 10 uA. With the real current the stages' gain falls with temperature as well, and ss_hot, where ``rfac`` is 1.2, gets about 8.8 uA. This bench has not been run with that current on the kept block, and the spur bench, which feeds the bias block's own current, is where it shows.

A beta multiplier in the block, setting every tail so that gm rises with temperature, was tried with four 1.8 ns sections and 250 kohm returns at the input (commit 2949f10). With the bias block's current modelled as 10.5 uA/``rfac``, it gave 6.32 steps for the 0.26 mV tone at tt and read the largest tone 3.65 steps below the top (``python3 -m kasro.bench envdet --corner tt`` at that commit, schematic, stopped after two seeds). At ss_hot the same block, with a PMOS stop switch on the core in place of that commit's footer, gave 4.17 steps and 1.59 steps below the top. But the pulses read 19.9 dB at tt without mismatch, the worst seeds read 5.4 dB at tt and 7.0 dB at ss_hot, and with ``en`` low the stop switch held the 64-fin core device's drain at ``vdd``, which leaked 839 nA at ss_hot. The trial was not kept. A gain that follows R·C, or a placement of the phase that leaves the amplitude alone (an all-pass, or a delayed chopper drive), is the next step.

With mismatch the pulses read far more than without it (results table). In a hand run on that trial (commit 2949f10, ss_hot, seed 303, the bench's seeded deck with internal nodes saved), the pulses moved ``p1f`` less ``m1f`` by 0.094 mV with every device seeded, by 0.123 mV with the input stage seeded alone, by 0.002 mV with the phase gates and the chopper drive seeded alone, and by 0.008 mV with the first demodulator's gates seeded alone. So a mismatched input stage turns the pulses into a second harmonic that reads like the trim's, on top of the limiting described above. Degenerating the input pair with 20 kohm between two tails, with 180 kohm loads and 7.3 fF to keep the lag, read the pulses 31.2 mV above the empty level at tt without mismatch (15.4 dB, a bench run of that change on commit 34e6ae1, stopped after seed 101), so it was not kept. The cause inside the input stage is open.

The rejection figures without mismatch are flattering. Two followers on one node give a soft maximum whose output grows with the square of a small difference, so a small leak reads far below its share, and the chopped stages' limiting squeezes the rest.

``benches/tb_envdet.sp`` (the transfer from 0 to 2 mV) has not been run with the present loads. The settling after ``en`` rises has not been run either. The coupling nodes have time constants of 20 to 50 ns (1 Mohm with 20 to 50 fF), so they settle within about 0.3 us, inside the 2.2 us of ``CALWAIT``.

The block needs steps of 5 ps. At 10 ps the solver gives up at the first edge of ``divi`` at ff_cold, in a 42 ns run of the bench's stimulus. In an earlier trial 2 fF on each output node of the phase gates let it run through, but the block was not changed, because those nodes carry no such capacitance in the design.

The spur bench connects ``envdet`` by port name and needs ``divi`` and ``divq`` in its ripple deck and in its replay deck. The replay must keep each code's period in phase with ``divi``, because the reading depends on the phase of the second harmonic against the switching. A reading of the tone at twice the reference settles to a ladder step within 31 ns at every corner, so the replay can be much shorter than its present 200 and 120 ns, as long as the ripple's fundamental, which creeps for longer, is the same at every code.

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
   * - The envelope bench stopped with "Timestep too small" at the first ``divq`` edge of its pulse segment at ff_cold at 5 ps, and needed 2.5 ps and 3.15 CPU-minutes.
     - In the phase gates' NAND and NOR the ``en`` device sat at the output, so the node between it and the ``divq`` device floated on its wire load between edges. 2 fF on that node, or on ``aq``, removed the stall in trials.
     - The ``en`` devices sit at the rails, so an on device holds each inner node while the block is on. ff_cold runs at 5 ps.
   * - The gain was 65 mV/mV at ss_hot, where three ladder steps needed 0.93 mV of second harmonic against a code step of 0.26 mV.
     - The stages run at fixed currents in weak inversion, whose gain falls at ss and when hot, and the followers' soft maximum loses most of a small difference.
     - 65 kohm chopped loads in place of 40 kohm, which give 3.6 ladder steps for 0.26 mV at ss_hot.
   * - With 65 kohm loads the reading still moved 12.5 mV over the last 32 ns of an 80 ns tone at ss_hot (sections of 100 kohm and 27 fF, output filter of 50 kohm and 100 fF).
     - The output filter and the two sections in series, with a slow tail of about 12 ns.
     - 50 fF in the output filter, and tone segments of 90 ns.
   * - The first seeded runs failed their check of the reading without ripple after 30 and 50 ns.
     - A seeded block's chopped offsets settle over about 50 ns from the operating point.
     - 70 ns without ripple before the pulses.
   * - Seed 101 at tt (commit f3fbd79, 60 ns of pulses) read the pulses 19.6 mV below its reading without ripple, 20.1 dB against the tone. The block with 40 kohm loads read 2.2 mV, about 32.6 dB against its own tone reading.
     - A seed's offset lifts the followers off the flat bottom of their soft maximum, so the pulses' leak reads in proportion, and the higher gain enlarges both. The phase gates seeded alone gave no reading. The analog devices seeded alone gave all of it, and no single group of them more than 1.4 mV. Restoring the 150 kohm sections left 18.9 mV, and a third section left 18.5 mV.
     - Open (see the limits).
   * - Seeded rejection of the pulses as low as 11.6 dB (ss_cold, seed 101), with the reading falling for the pulses.
     - The two sections left 1.7 to 1.9 mV at the reference on ``p1f`` less ``m1f``. The modulator turned it into a tone at twice the reference that drove the chopped stages into limiting, which squeezed the seed's amplified offset from -132 to -15 mV.
     - Four equal sections in a hand run read +7.0 mV (27 dB) for the same seed. Not kept (next row).
   * - With four sections the bench read the pulses 36.7 mV above the empty level at ss_cold without mismatch (12.3 dB, commit 34e6ae1).
     - A leak of -0.204 mV on ``p1f`` less ``m1f`` without mismatch at ss_cold, which the limiting had read as 1.7 mV.
     - The two sections stay. Open.
   * - The reading of the pulses crept, 3.4 mV over 90 ns at tt.
     - Limiting moved the common mode of ``p3f`` and ``m3f`` by -9 mV, and it returned through the 1 Mohm returns of ``x3a`` and ``x3b`` with about 220 ns.
     - Four sections removed it (common mode within 0.17 mV) but were not kept. Recorded.
   * - A beta-multiplier gain bias read the pulses at 19.9 dB at tt without mismatch, and its worst seeds at 5.4 to 7.0 dB.
     - Its input stage carried 82 mV of fundamental on ``o1a`` less ``o1b`` against 63 mV, and the pulses' leak on ``p1f`` less ``m1f`` rose from 0.037 to 0.069 mV.
     - Not kept.
   * - Sections tapered from 60 to 200 kohm leaked 0.034 mV of the pulses onto ``p1f`` less ``m1f`` at tt against 0.020 mV for four equal sections.
     - Not found.
     - Equal sections in the later trials.
   * - Chopped loads of 75 kohm in place of 65 kohm moved ``p3f`` less ``m3f`` by 3 % at ss_hot.
     - The output resistance of the 20 nm pairs sets the stage gain.
     - None. Recorded under the limits.
   * - Seeded runs at 10 ps read seed 101 at ss_cold 38 mV higher without ripple than at 5 ps, and 6.1 dB in place of 11.6 dB.
     - Not found.
     - The seeded runs stay at 5 ps.
   * - The largest tone's 60 ns segment failed the settling test at ss_hot (4.23 mV in the last 32 ns).
     - The reading rises more slowly at R·C of 1.44.
     - 90 ns.

The quantizer testbench stops with "Timestep too small" at the ``clk`` node whenever the largest time step is 7 ps or more. Neither a 1 kohm source with 2 fF on the node in place of 200 ohm, nor Gear integration in place of trapezoidal, nor a larger ``gmin`` or ``rshunt`` removed it. Resets on the comparator's inner nodes, a NOR output latch, 2 fF on the tail node or on the strobe node, a wider strobe gate and an inverter in place of the NAND did not remove it at a 20 ps step either. With a 5 ps step the testbench runs at tt, ss_hot, ss_cold and ff_hot in about 3 minutes, but at ff_cold it still stops at 17 ns, and it finishes only with a 2 ps step, in about 10 minutes. The cause is not known. Until it is, you should run any deck that contains ``quant`` with a largest step of 2 ps or less and check that it reached its stop time.
