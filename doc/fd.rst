Frequency detector
==================

The frequency detector (``fd``) pulls the ring toward the reference frequency until the beat note stops, and then stays quiet so that the phase detector holds lock. Three flip-flops clocked by the rising edge of ``refi`` sample ``divi`` (A), sample ``divq`` (B) and delay B by one cycle (B1). B is buffered out as ``beat``. While the frequencies differ, the sampled pair (A, B) steps through the Gray sequence 00, 01, 11, 10 in one direction or the other, once per beat cycle.

When B rises, the pair has just passed 00 to 01 or 10 to 11, and A tells which. A low means the pair turns forward (the divider is slow), and the block sources current into ``vc``. A high means it turns backward (the divider is fast), and the block sinks current. The pump runs for exactly one reference cycle, from the edge at which B rises to the next edge, at which B1 follows. You get one pulse of about 30 uA for 4 ns per beat cycle, which is about 120 fC.

At lock ``refi`` sits on the ``divi`` edges, so A chatters while B stays still. A only steers the pulse and never starts one, so the chatter can't pump. The direction assumes that ``divq`` lags ``divi`` by a quarter period and that a higher ``vc`` speeds up the ring. If either is reversed in the loop, connect ``divib`` to the ``divi`` port. That flips the direction and keeps ``divq`` as the steady sample at lock, whereas swapping ``divi`` and ``divq`` would make the beat chatter.

Ports
-----

======== ========= ==========================================================
Port     Direction Function
======== ========= ==========================================================
``refi`` in        I reference clock, sampling on the rising edge
``divi`` in        Retimed divider I output
``divq`` in        Retimed divider Q output, a quarter period behind ``divi``
``en``   in        High enables the pump
``ib``   in        10 uA from ``bias``, sunk by a diode-connected NMOS
``vc``   out       Filter node, 0.2 to 0.5 V
``beat`` out       Sampled ``divq``, rail to rail
``vdd``  supply    0.7 V
``vss``  supply    Ground
======== ========= ==========================================================

With ``en`` low, a PMOS switch in series with the bias diode opens, so ``ib`` carries no current and both mirrors turn off. The flip-flops keep toggling if ``refi`` runs, which costs 1 to 4 uW over the corners below.

Sizes
-----

The block contains 49 FinFETs, all ``lvt``. Mirror devices are 40 nm long and the rest 20 nm.

===================== =================== =========================================================
Part                  Fins                Reason
===================== =================== =========================================================
Flip-flops            1                   C2MOS master-slave, 8 devices each
Clock inverter        2 / 2               Drives the six clocked gates
Pulse gate            2 / 1               Static NOR, so the pulse can't glitch at lock
Bias diode            5                   10 uA at low density for headroom in the sink
Sink mirror           15                  Three times the diode
Sink switches         8 and 8             Under 50 mV of drop at 30 uA
Source feed           5, switches 2 and 2 10 uA into the PMOS diode while pumping up
PMOS diode and source 4 and 12            Three times the diode, with headroom up to ``vc`` = 0.5 V
===================== =================== =========================================================

The sink has two switches in series with the mirror (the pulse, then A). The source has none. Its gate is switched instead, by gating the 10 uA that feeds the PMOS diode and pulling the gate to ``vdd`` between pulses, so it keeps its headroom at the top of the window.

Results
-------

The testbench ``benches/tb_fd.sp`` runs five copies of the block for 80 ns. ``refi`` is a 250 MHz pulse with 20 ps edges behind 200 ohm, and so are ``divi`` and ``divq``. Each ``ib`` is an ideal 10 uA source, each ``beat`` drives 2 fF, and each ``vc`` goes through a 0 V source into 1 nF that starts at the level below. Charge is integrated from 10 ns to 80 ns, and the average pump current is that charge over one reference cycle (4 ns).

============ ========================== ====== =================================
Case         Divider                    ``vc`` Expected
============ ========================== ====== =================================
Slow         245 MHz                    0.35 V One pulse up, B rising near 37 ns
Fast         255 MHz                    0.35 V One pulse down
Locked       250 MHz, ``divi`` dithered 0.35 V No pump while A chatters
Slow, top    245 MHz                    0.50 V One pulse up
Fast, bottom 255 MHz                    0.20 V One pulse down
============ ========================== ====== =================================

In the locked case ``divi`` rises 9.3 ps and 7.3 ps ahead of the ``refi`` crossing in alternate cycles. A sweep at tt placed the flip-flop decision point 8.3 ps ahead of the crossing, so these edges sit 1 ps either side of it. ``lock_chatter_pct`` is the share of time that A is high, which is near 50 % when A chatters. The dither was placed for tt and was not moved for the other corners, so A chatters less evenly there.

The figures come from ngspice 45 runs of that deck on the schematic, with the header that ``python3 -m kasro.spice FOLDER --corner CORNER`` writes.

======= ================= ================ =================== ================== ================== ========== ========== ===========
Corner  Up at 0.35 V (uA) Up at 0.5 V (uA) Down at 0.35 V (uA) Down at 0.2 V (uA) Locked charge (fC) A high (%) Power (uW) ``ib`` (mV)
======= ================= ================ =================== ================== ================== ========== ========== ===========
tt      29.2              27.1             29.6                27.7               -0.04              52         1.07       411
ss_cold 27.5              25.1             29.0                27.3               -0.02              46         0.51       441
ff_hot  31.8              29.6             30.0                27.7               0.43               67         3.78       367
======= ================= ================ =================== ================== ================== ========== ========== ===========

One pump pulse carries 110 to 127 fC over these corners, so the charge in the locked case is under 0.5 % of a single pulse. ``power_uw`` is the ``vdd`` power in the locked case. ``ib_mv`` is the level on ``ib``, which the bias output must allow for. The 10 uA of ``ib`` is drawn from the bias block and is not in it.

The deck sets ``rshunt=1e10`` (10 Gohm from every node to ground). The flip-flop outputs float while ``refi`` is low, and without a DC path the operating point fails.

Design history
--------------

With an NMOS enable switch in series with the bias diode, the operating point failed with a timestep-too-small error and NaN node voltages. Whether it converged depended on the fin count of the diode (3 and 5 fins converged in a one-instance deck, 4 did not). The enable switch is now a PMOS driven by an inverter, and the shunt above gives the dynamic nodes a DC path. Whether the shunt alone would have been enough with the NMOS switch was not tried.

With a 2-fin diode, a 6-fin sink and 4-fin switches, the sink gave 20 uA at 0.35 V and 13 uA at 0.2 V, because the stack left the mirror in triode. A DC sweep of the resized stack (5-fin diode, 15-fin sink, 8-fin switches) gave 29.6 uA at 0.35 V and 27.7 uA at 0.2 V. The transient still read 25 uA until the shunt was added, after which it read 29.6 uA with the same netlist. The cause of that difference was not found.

With a 2-fin PMOS diode and a 6-fin source, the pump up gave 25 uA into 0.5 V. The 4-fin diode and 12-fin source give the figure in the table.

A static inverter between A and the sink switch was tried, in case the switch's gate charge pulled the dynamic A node down. The pump currents did not change, and it was removed.
