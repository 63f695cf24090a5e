Reference splitter
==================

The reference splitter (``refiq``) turns the 250 MHz sine reference into rail-to-rail quadrature clocks for the phase detector and into the 250 MHz clock of the logic. The sine on ``ref`` feeds an RC-CR split. The CR branch gives the I phase and the RC branch gives the Q phase, which lags I by 90 degrees, as ``divq`` lags ``divi``. Each branch is AC-coupled onto the gate of an inverter whose DC level comes through a resistor from a replica of that inverter, so the gate sits exactly at the trip point and the sine crosses it symmetrically. The inverter output drives ``refi`` through a 4-fin inverter, and ``refib`` through a 1-fin inverter and a 4-fin inverter. A pair of cross-coupled 1-fin inverters between ``refi`` and ``refib`` pulls the two crossings together. The Q side is an exact copy.

The quadrature comes from the split alone. Because the RC and CR branches share the input node and carry identical loads, their outputs are 90 degrees apart at any frequency and source impedance, and only the amplitudes depend on RC. The product RC sets the frequency at which the two amplitudes are equal. You must drive ``ref`` with a sine, because a square wave crosses the CR output at mid-level only on its edges.

A third copy of the input inverter squares ``ref`` itself into ``clk``. It uses the same replica bias and runs whatever the state of ``en``, so the logic is clocked while it holds ``en`` low after reset.

Ports
-----

========= ========= =================================================================
Port      Direction Function
========= ========= =================================================================
``ref``   in        250 MHz sine, 0.2 to 0.7 V peak to peak from 50 ohm, any DC level
``en``    in        High enables the I and Q paths
``refi``  out       I clock, drives the phase detector and the frequency detector
``refib`` out       Complement of ``refi``
``refq``  out       Q clock, 90 degrees ahead of ``refi``
``refqb`` out       Complement of ``refq``
``clk``   out       Always-on 250 MHz clock for the logic
``vdd``   supply    0.7 V
``vss``   supply    Ground
========= ========= =================================================================

With ``en`` low, the I and Q input inverters have their series NMOS switched off. Their outputs rest at ``vdd``, so ``refi`` and ``refq`` stay low and only the replica and the clock path draw current.

Sizes
-----

The block contains 34 FinFETs, all ``lvt``, with explicit resistors and capacitors scaled by ``rfac`` and ``cfac``.

===================== ================= =================================================================
Part                  Value             Reason
===================== ================= =================================================================
Split R and C         3.18 kohm, 200 fF Equal amplitudes at 250 MHz and a low impedance against the gates
Coupling C and bias R 200 fF, 40 kohm   8 ns settling and a 20 MHz corner that is common to I and Q
Replica decoupling    2 pF              Keeps the bias ripple off the gates (see below)
Input inverters       2 / 2 / 2 fins    About 9 uA at the trip point and a gain near 27
Output drivers        4 / 4 fins        About 3.5 ps of delay per fF of load
Complement pre-driver 1 / 1 fin         Delays the complement toward the true output
Cross-coupled pair    1 / 1 fin         Aligns the pair without latching it
Clock driver          2 / 2 fins        3 fF of logic clock load
===================== ================= =================================================================

Every input inverter has a series NMOS (P / N / series fins above). In the replica and the clock inverter it has its gate at ``vdd``. There it matches the enable switch of the I and Q inverters, which moves the trip point by about 12 mV at this size. Without the match the gates would sit off the trip point, and at 0.2 V peak to peak that offset alone would give a duty error of about 5 %.

Results
-------

The testbench ``benches/tb_refiq.sp`` runs three copies of the block for 80 ns (20 reference cycles) and reads the last cycle. Each ``ref`` is a sine behind 50 ohm, at 0.2 V peak to peak for the first copy and 0.7 V for the second. The third copy has ``en`` held low. The loads are 3 fF on ``refi`` (phase detector and frequency detector), 2 fF on each other phase output and 3 fF on ``clk``. Crossings are taken at ``vdd/2``. ``iq_deg`` is the time from the ``refi`` rise to the ``refq`` rise, in degrees, at the amplitude that is farther from 90. ``duty_err_pct`` is the largest distance of the ``refi`` or ``refq`` duty cycle from 50 % over both amplitudes. ``pair_skew_ps`` is the time from the ``refi`` rise to the ``refib`` fall, negative when ``refib`` falls first. The clock duty cycle is given at 0.2 V. Power is the block supply power with its loads.

The figures come from ngspice 45 runs of that deck on the schematic, with the header that ``python3 -m kasro.spice FOLDER --corner CORNER`` writes.

======= ================ ================ ============== ============ ============== ================= ================= ================== =================
Corner  I/Q, 0.2 V (deg) I/Q, 0.7 V (deg) Duty error (%) clk duty (%) Pair skew (ps) Power, 0.2 V (uW) Power, 0.7 V (uW) Power, en low (uW) clk, en low (MHz)
======= ================ ================ ============== ============ ============== ================= ================= ================== =================
tt      90.45            90.45            0.26           49.8         -7.1           20.5              11.8              9.5                250.0
ss_cold 90.31            90.36            0.23           49.8         -7.3           8.3               5.6               3.8                250.0
ff_hot  90.27            90.31            0.65           49.6         -7.2           48.0              26.2              20.8               250.0
======= ================ ================ ============== ============ ============== ================= ================= ================== =================

The table was made while I still took the low-pass output, so the spacing there is Q ahead
of I. With the split swapped, ``python3 -m kasro.bench tb_refiq --corner tt`` gives 89.90 and
89.92 degrees (Q after I) and a duty error of 0.26 % (schematic). The ss_cold and ff_hot rows
were not run again.

With ``en`` low, ``refi`` moved by less than 1 uV at every corner while ``clk`` kept running.

The 1 fF that the frequency detector adds to ``refi`` delays it relative to ``refq`` and accounts for most of the spacing error. With equal loads on every output the spacing at tt was 90.18 degrees, in a run made before the complement pre-driver went from 2 fins to 1. In the current phase detector netlist the switch gates are 2 fins on ``refi`` and 3 fins on ``refq``, well under the testbench loads.

Noise and mismatch were not simulated for this block.

Design history
--------------

The first output stage drove ``refi`` from the input inverter and made ``refib`` from ``refi`` through the cross-coupled pair alone. The pair fought the ``refi`` driver, so ``refib`` trailed ``refi`` by 29 ps, and the spacing was 91.6 degrees. The complement now has its own path from the input inverter, and the cross-coupled inverters were cut to 1 fin. That gave 91.14 degrees, with ``refib`` now 21 ps early. Later steps (4-fin drivers, then a 1-fin pre-driver on the complement path) brought the pair skew to 7 ps.

With 500 fF on the replica output, the ripple there was 11 mV peak to peak at 0.2 V input. The three bias resistors return that ripple to each gate through the coupling divider, at a different phase for I and Q. Raising the capacitor to 2 pF moved the spacing from 91.14 to 90.73 degrees.

With 2-fin output drivers, equalizing the loads moved the spacing by 0.5 degrees. The drivers went to 4 fins and the split to 200 fF and 3.18 kohm in one step, after which the same load difference was worth 0.33 degrees.

The first closed loop on transistors did not lock, because ``refq`` led ``refi`` while the
phase detector, like the divider, expects Q to lag I. The complementary mixer then cancelled
the primary mixer's average output and doubled its ripple. I now takes the high-pass (CR)
output and Q the low-pass (RC) one.
