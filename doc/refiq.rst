Reference splitter
==================

The reference splitter (``refiq``) turns the 250 MHz sine reference into rail-to-rail quadrature clocks for the phase detector and into the 250 MHz clock of the logic. The sine on ``ref`` feeds an RC-CR split. The CR branch gives the I phase and the RC branch gives the Q phase, which lags I by 90 degrees, as ``divq`` lags ``divi``. Each branch is AC-coupled onto the gate of an inverter whose DC level comes through a resistor from that branch's duty integrator, which holds the inverter's gate where the output's duty cycle is 50 % (see Duty correction). The inverter output drives ``refi`` through a 4-fin inverter, and ``refib`` through a 1-fin inverter and a 4-fin inverter. A pair of cross-coupled 1-fin inverters between ``refi`` and ``refib`` pulls the two crossings together. The Q side is an exact copy.

The quadrature comes from the split alone. Because the RC and CR branches share the input node and carry identical loads, their outputs are 90 degrees apart at any frequency and source impedance, and only the amplitudes depend on RC. The product RC sets the frequency at which the two amplitudes are equal. You must drive ``ref`` with a sine, because a square wave crosses the CR output at mid-level only on its edges.

A third input inverter squares ``ref`` itself into ``clk``. Its gate is biased from a replica of that inverter, and it runs whatever the state of ``en``, so the logic is clocked while it holds ``en`` low after reset.

Duty correction
---------------

A squarer's duty cycle follows the distance between its gate bias and its trip point. At 0.2 V peak to peak each branch reaches the gate with about 70 mV of amplitude, so 1 mV of trip-point offset moves the duty by about 0.45 %, and a 2-fin inverter's mismatch alone gives several percent. The I and Q squarers therefore take their bias from an integrating amplifier each, which compares the average of the squarer's own output with ``vdd/2`` and moves the bias until the two agree. The ``vdd/2`` reference is the average of the complementary output, ``refib`` for ``refi`` and ``refqb`` for ``refq``, which sits at ``vdd`` less the true output's average.

Each integrator is a five-FinFET transconductor. Two RC sections of 30 kohm and 100 fF average ``refi`` (or ``refq``) onto the gate of one 64-fin input device, and an equal pair of sections averages ``refib`` (or ``refqb``) onto the other. A divider from the rails would serve as well at DC, but the complement carries the same edge shapes as the true output, so their effect on the average cancels. Against a divider they put the duty 0.6 % high at ss_hot. The two ripples are also in antiphase, so the pair's common source stays still. The load is a 32-fin PMOS mirror with 30 kohm in each source, which cuts the mirror's share of the offset to about a third of the pair's. The output current integrates on 4 pF in series with 2.5 kohm. The resistor adds a zero near the 8 ns pole of the gate's 40 kohm bias resistor, which keeps the loop damped at 0.2 V. The integrator's output is the bias node, and the 40 kohm resistor carries it to the gate as before.

The tail FinFET has ``en`` on its gate, so the integrator draws no current while ``en`` is low. A 2-fin PMOS, also driven by ``en``, then ties the bias node to the replica's ``vb``. When ``en`` rises, the loop starts from the replica's trip point, within the trip-point mismatch of its settled state, rather than from a rail.

The duty error left is set by the integrator's own offset, because the average of a rail-to-rail clock is ``vdd`` times its duty. The difference of the two averages moves by twice ``vdd`` for each unit of duty, so an offset of 1 mV is 0.07 % of duty. The pair's 64 fins give 2.7 mV of offset sigma, and the degenerated mirror adds about 1 mV, so three sigma is about 9 mV, or 0.65 % of duty. The trip-point mismatch of the squarer and its drivers is divided by the loop's DC gain.

.. list-table:: Duty loop
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Tail current, each integrator
     - @@TAIL@@
     - operating point at tt (schematic)
   * - DC gain of the integrator
     - @@A0@@
     - operating point at tt (schematic)
   * - Squarer gain, difference of the two averages against gate bias
     - 6.8 at 0.2 V and 2.0 at 0.7 V peak to peak
     - hand estimate, 2 vdd/(pi A) with A the gate amplitude
   * - Loop gain at DC
     - @@LOOPGAIN@@
     - product of the two above
   * - Settling time constant after a step
     - about 15 ns at 0.2 V, 35 ns at 0.7 V
     - seeds bench waveforms at tt (schematic)
   * - Residual ripple at the integrator input
     - about 20 mV peak to peak
     - seeds bench waveforms at tt (schematic)

The operating point of a deck puts each integrator where the squarer's output sits at the integrator's own reference at DC, that is at the squarer's DC trip point. That differs from the settled state by the duty error of the integrator's offset, because at DC the chain's high gain hides the offset. Over the eight seeds at tt the first cycle after the operating point was within @@OPCLOSE@@ of duty of the settled value, and the settled state was reached within about 25 cycles at 0.2 V and 30 at 0.7 V.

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

With ``en`` low, the I and Q input inverters have their series NMOS switched off. Their outputs rest at ``vdd``, so ``refi`` and ``refq`` stay low. The integrators' tails are off and their bias nodes are parked on ``vb``, so only the replica and the clock path draw current.

Sizes
-----

The block contains 46 FinFETs, all ``lvt``, with explicit resistors and capacitors scaled by ``rfac`` and ``cfac``. It had 34 before the duty correction. The two integrators add 12, and the I and Q input inverters grew from 2 to 8 fins without adding a device.

====================== ====================== ================================================================
Part                   Value                  Reason
====================== ====================== ================================================================
Split R and C          3.18 kohm, 200 fF      Equal amplitudes at 250 MHz and a low impedance against the gates
Coupling C and bias R  200 fF, 40 kohm        8 ns settling and a 20 MHz corner that is common to I and Q
Replica decoupling     2 pF                   Keeps the bias ripple off the clock gate (see below)
I and Q input inverter 8 / 8 / 8 fins         Lag mismatch small enough for the I/Q row (see Design failures)
Clock input inverter   2 / 2 / 2 fins         As the replica, about 9 uA at the trip point
Output drivers         4 / 4 fins             About 3.5 ps of delay per fF of load
Complement pre-driver  1 / 1 fin              Delays the complement toward the true output
Cross-coupled pair     1 / 1 fin              Aligns the pair without latching it
Clock driver           2 / 2 fins             3 fF of logic clock load
Output average         2 x (30 kohm, 100 fF)  About 20 mV of ripple left at the integrator input
Complement average     2 x (30 kohm, 100 fF)  The ``vdd/2`` reference, with the same edges and antiphase ripple
Integrator pair        64 fins a side, 100 nm 2.7 mV of offset sigma
Integrator load        32 fins, 100 nm, 30 k  Degeneration cuts the load's offset share to a third
Integrator tail        1 fin, 200 nm, ``en``  A few microamps with ``en`` high, off with ``en`` low
Integrating C and zero 4 pF, 2.5 kohm         Crossover and damping (see Duty correction)
Park switch            2 fins                 Ties the bias node to ``vb`` while ``en`` is low
====================== ====================== ================================================================

Every input inverter has a series NMOS (P / N / series fins above). In the replica and the clock inverter it has its gate at ``vdd``. There it matches the enable switch of the I and Q inverters, which moves the trip point by about 12 mV at 2 fins. Without the match the park level would sit off the I and Q trip points, and the integrators would start further from their settled state.

Results
-------

Mismatch seeds
~~~~~~~~~~~~~~

The ``refiq`` bench (``python3 -m kasro.bench refiq --corner CORNER``, or ``make refiq``) runs six seeded copies of the block in one deck for each amplitude, 0.2 and 0.7 V peak to peak, each from its own 50 ohm source on a shared sine whose amplitude rises with a 4 ns time constant. Every FinFET of each copy gets its own ``delvtrand`` with a sigma of 15 mV/sqrt(nfin), from seeds 1 to 6. Each output carries the gates that load it in the product: ``refi`` the RCPD's 2-fin switch and the FD's clock inverter and clocked gates (7 NMOS and 5 PMOS fins), ``refib`` a 2-fin NMOS switch, and ``refq`` and ``refqb`` a 3-fin PMOS switch each. These are lumped into one NMOS and one PMOS per output with source and drain at the rail, because every one of those gates has its source at a rail or at a tail within 0.2 V of one. ``clk`` carries 3 fF.

The deck starts from its operating point, settles for 32 cycles at 0.2 V and 40 at 0.7 V, and reads the last cycle with 8 ps steps. The cycle before it is read as well, and the bench fails if any duty moved by more than 0.02 % between the two. With the slowest loop's time constant of about 10 cycles, that leaves at most about 0.2 % of duty still to settle. For each seed the bench reads the duty of ``refi`` and ``refq`` and the spacing between the centres of their high phases, which is the mean of the rising-edge and falling-edge spacings. Each figure is |mean| + 3 sigma over the seeds, and the row takes the worse output and the worse amplitude. The rising-edge spacing alone is printed beside it; it carries the difference of the two duty errors and is about 3.3 degrees at tt.

.. list-table:: Seeds bench, schematic, commit @@COMMIT@@, ``signoff sim signoff/kasro.toml refiq --corner CORNER``
   :header-rows: 1

   * - Corner
     - Duty, 0.2 V (%)
     - Duty, 0.7 V (%)
     - I/Q, 0.2 V (deg)
     - I/Q, 0.7 V (deg)
     - ``sch_duty_err_3sigma_pct``
     - ``sch_iq_err_3sigma_deg``
     - CPU (min)
@@SEEDTABLE@@

The limits are 2 % and 1 degree at every corner (rows ``refiq_duty`` and ``refiq_iq``).

Testbench
~~~~~~~~~

The testbench ``benches/tb_refiq.sp`` (``make tb-refiq``) runs four copies of the block without mismatch for 560 ns and reads the last cycle. Each ``ref`` is a sine behind 50 ohm, at 0.2 V peak to peak for the first copy and 0.7 V for the second and fourth. The third copy has ``en`` held low. On the fourth, ``en`` rises at 40 ns through 1 kohm, and its ``refi`` duty is read 200 ns and 512 ns later against the settled second copy. The loads are 3 fF on ``refi``, 2 fF on each other phase output and 3 fF on ``clk``. ``iq_deg`` is the time from the ``refi`` rise to the ``refq`` rise, at the amplitude that is farther from 90. ``pair_skew_ps`` is the time from the ``refi`` rise to the ``refib`` fall. ``op_offset_*_mv`` is the integrator's bias node at the operating point less its settled average.

.. list-table:: ``make tb-refiq`` at tt, schematic, commit @@COMMIT@@
   :header-rows: 1

   * - Figure
     - Value
@@TBTABLE@@

The clock path is unchanged, and ``signoff sim signoff/kasro.toml refclk`` gives @@REFCLK@@ (rows ``clock_from_reset`` and ``clock_from_reset_duty``, schematic, commit @@COMMIT@@).

The model bench (``signoff sim signoff/kasro.toml model --corner tt``, commit @@COMMIT@@) gives @@KPD@@, against 0.1679 V/rad at both amplitudes in the loop model's note.

The earlier tt, ss_cold and ff_hot table of this note belonged to the block without duty correction and is not repeated here. The ss_hot, ss_cold, ff_cold and ff_hot testbench runs were not made for this block.

Design history
--------------

The first output stage drove ``refi`` from the input inverter and made ``refib`` from ``refi`` through the cross-coupled pair alone. The pair fought the ``refi`` driver, so ``refib`` trailed ``refi`` by 29 ps, and the spacing was 91.6 degrees. The complement now has its own path from the input inverter, and the cross-coupled inverters were cut to 1 fin. That gave 91.14 degrees, with ``refib`` now 21 ps early. Later steps (4-fin drivers, then a 1-fin pre-driver on the complement path) brought the pair skew to 7 ps.

With 500 fF on the replica output, the ripple there was 11 mV peak to peak at 0.2 V input. The three bias resistors return that ripple to each gate through the coupling divider, at a different phase for I and Q. Raising the capacitor to 2 pF moved the spacing from 91.14 to 90.73 degrees.

With 2-fin output drivers, equalizing the loads moved the spacing by 0.5 degrees. The drivers went to 4 fins and the split to 200 fF and 3.18 kohm in one step, after which the same load difference was worth 0.33 degrees.

The first closed loop on transistors did not lock, because ``refq`` led ``refi`` while the
phase detector, like the divider, expects Q to lag I. The complementary mixer then cancelled
the primary mixer's average output and doubled its ripple. I now takes the high-pass (CR)
output and Q the low-pass (RC) one.

Design failures
---------------

The duty correction met these failures on the way. Each figure comes from a schematic run at tt.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The 2-fin squarers gave about 4.4 % of duty error at one sigma and 0.2 V, and 5.0 mV of reference ripple on ``vt`` in the spur bench (seed 303)
     - Trip-point mismatch of 10.6 mV a sigma against a 70 mV gate amplitude
     - An integrator on each of the I and Q squarers sets its bias from its output's average
   * - With one 50 kohm and 50 fF averaging pole, the loop settled at 48.35 % duty without mismatch
     - About 80 mV of ripple at the pair's input. The common tail follows the input on its rising half through that device alone, which rectifies the tail's charging current into an offset
     - Two averaging poles, which leave about 20 mV of ripple and under 0.1 % of duty
   * - With two 5 ns averaging poles and 3 pF, the duty rang by ±1.5 % with an 80 ns period at 0.2 V
     - The two poles and the gate's 8 ns bias pole left about 15 degrees of phase margin where the squarer gain is highest
     - 3 ns poles, 4 pF, and 2.5 kohm in series with it for a zero near the bias pole
   * - With 4 pF and 2.5 kohm, the 0.7 V loop settled with a time constant of about 15 cycles at ss_hot, where the tail current, the hot thermal voltage and ``cfac`` of 1.2 halve gm/C
     - The squarer's gain is lowest at 0.7 V, and gm/C spans about 3 to 1 over the corners
     - Twice the integrator's gain (2 pF and 5 kohm, and later the complement's average as reference, which doubles the input). The 0.2 V loop at ff_hot then overshoots by about a quarter and settles within 24 cycles
   * - With ``vdd/2`` from a 400 kohm divider, the ss_hot seeds gave a duty error of 2.25 % (3 sigma, mean 1.05 %)
     - At ss_hot the output's slow edges are not mirror images, so its average sat 0.6 % of duty below its duty at ``vdd/2``, and the 5-FinFET integrator's own systematic offset was 1.7 mV
     - The average of the complementary output as the reference, which carries the same edges
   * - The seeds gave 1.53 degrees of I/Q error (3 sigma, 0.2 V) with 2-fin input inverters, and 0.98 with 4 fins
     - At 0.2 V the first inverter lags the slow gate sine by its output time constant, and that lag follows the inverter's current mismatch. Duty correction does not move the centre of the pulse
     - 8-fin input inverters, which shorten the lag and its spread
   * - In the seeds bench the first cycles missed the settled duty by up to 5 % at 0.2 V, and the ss_hot seeds had not settled after 24 cycles
     - A sine switched on at full amplitude charges the 8 ns input coupling off its mean, and the integrators take that as a duty error. Beyond that, at DC the chain's gain hides the integrator's offset, so the operating point sits at the DC trip point
     - None in the block. The seeds bench ramps its sine's amplitude with a 4 ns time constant, settles for 32 or 40 cycles and checks that the duty has stopped
   * - The seeds bench stopped with a too-small time step at 10 ps, also on the block before this change
     - The trapezoidal solver gives up on the 50 ohm input node
     - 8 ps steps, with 5 ps as the fallback. 8 ps moved the settled duty by under 0.04 % from 5 ps
