Centring path
=============

The centring path (``track``) keeps the loop's lock point at the middle of the tuning range
while the die drifts in temperature and supply. It compares the filter output ``vt`` with
``vmid`` and integrates the difference onto a 30 pF capacitor, ideal and scaled by ``cfac``
like the filter's own capacitors. The capacitor voltage ``vtr`` trims the ring's fixed share.
When ``vt`` sits above ``vmid``, ``vtr`` rises, the ring speeds up and the loop brings ``vt``
back down. The time constant C/gm must be at least 39 us at every corner, and it is 52 to
103 us.

The tracking loop itself is faster than C/gm, because the ring's gain from ``vtr`` is 4.5 to 9.2
times its gain from ``vt`` (``model`` bench, schematic inputs). It closes with a time constant of
C/gm times Kvco/Kvtr, 6.7 us (ff_hot) to 20 us (ss_cold), which is 55 to 164 times the loop's
slowest time constant. That is short of the 100 times aimed at, at tt (90), ss_hot (99),
ff_cold (88) and ff_hot (55). The sampled model, which includes the path, still finds that its
pole carries far less than 1 % of a phase step, so the loop follows the drift without a visible
phase step. A smaller trim device in the ring would restore the factor and is listed as open.

A MOS capacitor would have been smaller, but its gate tunnelling at 125 °C would hold ``vt``
55 to 170 mV away from ``vmid``, so you should not replace the capacitor by a FinFET.

Operation
---------

The transconductor is a symmetric OTA with a tail of about 18 nA at tt. An NMOS pair takes
``vt`` and ``vmid``, each side has a PMOS diode load, and the load currents are mirrored onto
``vtr``. The ``vt`` side sources current into ``vtr`` through one PMOS mirror, and the
``vmid`` side sinks current from ``vtr`` through a PMOS mirror and then an NMOS mirror. Every
mirror output runs in weak inversion, so ``vtr`` swings to within 0.05 V of either rail. The
pair's gate adds about 0.7 fF to ``vt`` at tt.

The block has no bias port and makes its own current. An 8:1 pair of rvt devices with a
resistor of the filter's kind (870 kohm times ``rfac``) forms a constant-gm core in weak
inversion. Its current is n·kT/q·ln(8)/Rc, about 66 nA at tt, and the tail takes a quarter of
it. Because every device in the path runs in weak inversion, gm is set by ln(8)/Rc and the
tail share alone. It follows 1/``rfac`` and stays within 350 to 460 nS over the five corners,
while the capacitor follows ``cfac``.

When ``hold`` is high, a transmission gate ties ``vtr`` to ``vmid`` and the tail switch opens,
so the integration stops and ``vtr`` settles to the middle of its range. When ``en`` is low,
the core is held off, the tail carries no current and the block draws 17 to 51 nW of
leakage. ``vtr`` then keeps its charge unless ``hold`` is also high. Settling from an end of
the range to within 1 mV of ``vmid`` takes up to 1.9 us, and the testbench releases ``hold``
19 us after ``en`` rises. A shorter wait was not simulated.

Ports
-----

=========== ========= ==============================================================
Port        Direction Function
=========== ========= ==============================================================
``vt``      in        Loop filter output, through the third pole's 10 kohm
``vmid``    in        Bias ladder midpoint (``vdd``/2), about 3 kohm source
``hold``    in        High parks ``vtr`` at ``vmid`` and stops the integration
``en``      in        High enables the block
``vtr``     out       Centring trim to the ring, on the 30 pF capacitor
``vdd``     supply    0.7 V
``vss``     supply    Ground
=========== ========= ==============================================================

A higher ``vtr`` makes the ring faster. The usable range of ``vtr`` is 0.15 V to ``vdd`` -
0.15 V.

Sizes
-----

The block contains 27 FinFETs, one resistor and the integrating capacitor.

======================= ================= =======================================================
Device                  Fins, length      Reason
======================= ================= =======================================================
Core pair               4 and 32, 100 nm  8:1 density sets ln(8) in the core current. rvt keeps it
                                          in weak inversion with ``ng`` near 0.25 V at tt
Core resistor           870 kohm          Sets gm near 0.38 uS at tt, so C/gm stays above 39 us
                                          at ff_cold, where R and C are both 0.8 of nominal
Core PMOS mirror        4 and 4, 100 nm   rvt, 1:1
Start-up sense          1 PMOS, 4 NMOS    Copies of the core devices, so the sense is a current
                                          ratio and holds at every corner
Tail                    1, 100 nm         A quarter of the core current, about 16 to 24 nA
Input pair              32, 40 nm         lvt keeps the tail node above 0.2 V at ss_cold.
                                          32 fins keep the random offset down
Loads and mirrors       32, 200 nm        rvt at 200 nm for output resistance, 32 fins for
                                          matching
Sink path ratio         30 and 36 fins    Cancels the systematic offset from the mirrors'
                                          drain voltages
Park switch             2 and 2, 20 nm    lvt settles ``vtr`` within 2 us. An rvt switch lowered
                                          the end figures by only 0.2 mV at ff_hot and took
                                          2.7 us to settle at ss_hot
======================= ================= =======================================================

Results
-------

The testbench ``benches/track.sp`` drives ``vt`` through 10 kohm and ``vmid`` through 3 kohm
from sources, and loads ``vtr`` with the ring's trim device, an nmos_lvt gate of 48 fins at
l = 40 nm with its drain at ``vdd`` - 0.25 V. You run it with
``python3 -m kasro.bench track --corner CORNER``. The block is enabled at 1 us and released
from ``hold`` at 20 us. The testbench then applies an error ``vt`` - ``vmid`` of +10 mV and
-10 mV for 40 us each, +50 mV for 1 ms and -50 mV for 1.9 ms, and finally asserts ``hold``
again.

The figures are read as follows:

- gm is C times the difference of the two ``vtr`` slopes, divided by 20 mV, and C is the
  nominal 30 pF times ``cfac``.
- The offset is the ``vt`` - ``vmid`` that holds ``vtr`` still at ``vmid``, taken from the
  same two slopes. It includes every leakage on ``vtr`` (the trim device's gate, the output
  and switch junctions and the simulator's 1 Gohm shunt, which alone adds about 1 mV).
- The end figures are the extra ``vt`` - ``vmid`` needed to hold ``vtr`` at 0.15 V and at
  ``vdd`` - 0.15 V, from the slope lost there against the slope near ``vmid`` with the same
  50 mV error. They carry the finite gain and the park switch's leakage.
- The range is ``vtr`` at the end of each 50 mV phase, where it has stopped moving.
- The hold settling time runs from the ``hold`` edge, with ``vtr`` at its low end, until
  ``vtr`` is within 1 mV of ``vmid``.

Every figure comes from ngspice 45 runs of this testbench on the schematic, one at each
corner. Each run takes about 0.4 CPU-minutes.

======= ========= ====== ======== ============ ========== ========== ========= ========= =========== ========== ==========
Corner  gm (nS)   C (pF) C/gm     Offset (mV)  End low    End high   vtr min   vtr max   Hold settle Power      Power,
                         (us)                  (mV)       (mV)       (V)       (V)       (ns)        (uW)       en low (nW)
======= ========= ====== ======== ============ ========== ========== ========= ========= =========== ========== ==========
tt      386.3     30     77.7     1.31         6.6        6.3        0.010     0.685     1170        0.155      20.9
ss_hot  350.0     36     102.9    3.09         8.6        7.8        0.026     0.617     1855        0.179      32.1
ss_cold 402.2     36     89.5     -0.03        5.2        5.2        0.007     0.649     1661        0.133      16.9
ff_cold 459.7     24     52.2     0.96         5.8        6.0        0.005     0.726     700         0.157      21.4
ff_hot  390.3     24     61.5     6.52         10.4       9.5        0.030     0.686     879         0.222      51.0
======= ========= ====== ======== ============ ========== ========== ========= ========= =========== ========== ==========

In lock, ``vt`` - ``vmid`` is the offset plus the end figure for wherever ``vtr`` has moved
to, so it is at most 16.9 mV (ff_hot, ``vtr`` at 0.15 V) against the limit of 40 mV.

Mismatch was not simulated, so the offset figures above are systematic only. From the kit's
threshold spread of 15 mV/sqrt(nfin), the pair and the three mirror pairs each add about
3.75 mV at the input, for a sigma of about 7.5 mV. A 3-sigma offset (22.5 mV) added to the
worst systematic figure gives 39.4 mV, just inside the 40 mV limit. With 16 fins in place of
32 the same sum was about 46 mV.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The transient stopped with a too-small time step at the ``en`` edge and at the
       ``hold`` edge. Steps of at most 2 ns and Gear integration stopped the same way.
     - Not fully found. The stop follows the devices that switch on those edges (the core's
       enable devices, the park switch and the tail switch) and goes away with steps of
       about 10 ps across each edge. Filter capacitors on the core nodes and a resistor in
       series with the park switch each cleared one edge in a reduced deck, but not every
       edge of the full testbench.
     - The testbench places breakpoints every 10 ps for 40 ns at each logic edge. The
       capacitors and the series resistor were taken out again.
   * - gm was 949 nS and C/gm 25 us at ff_hot, against 378 nS at tt.
     - The start-up sense inverter had a fixed weak PMOS pull-up (rvt, then sram, at
       200 nm). At ff_hot it carried about 2.5 uA, held ``su`` at 0.12 to 0.21 V and kept
       the start-up device injecting into the core.
     - The pull-up became a quarter-size copy of the core PMOS against a full copy of the
       core NMOS, with ``su`` precharged while ``en`` is low. ``su`` now sits 7 to 18 mV
       above ground.
   * - With 16-fin mirrors the offset was 9.2 mV at ss_hot and 11.7 mV at ff_hot.
     - A mirror output carries more than its diode when its drain sits further from the
       rail. The sink path passes two mirrors, one of them 0.35 V away from its diode's
       drain voltage, so ``vtr`` lost about 5 nA at ff_hot.
     - The sink path's PMOS mirror output was made 15/16 of the others and its NMOS diode
       18/16 (now 30 and 36 fins against 32). The offset is now -0.03 to 6.5 mV.
   * - The low end of the range read 0.128 V at ss_cold.
     - The -50 mV phase ended while ``vtr`` was still slewing at about 0.3 mV/us.
     - The 50 mV phases were lengthened to 1 ms and 1.9 ms. ``vtr`` now moves less than
       7 mV over the last 50 us of each phase.
