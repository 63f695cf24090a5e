Divider and retimer
===================

The divider turns the ring clock into the quadrature pair that the RCPD compares with the
reference. A TSPC divide by 2 (``div_tspc2``) is followed by a static divide by 6, 7 or 8
(``div_678``) and a master-slave divide by 2 (``div_ms2``), so N = 24, 28 or 32. The
master-slave stage gives ``di`` and ``dq`` a quarter period apart. The ``retimer`` then samples
both phases twice, first on ``ck2`` and then on the ring clock itself, so every output edge sits
a fixed delay after a ring edge and the I/Q spacing is an exact number of ring cycles.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Ports
     - FinFETs
     - Budget (tt)
   * - ``div_tspc2``
     - ``ck en ck2 vdd vss``
     - 12
     - 0.4 mW, 12 FinFETs
   * - ``div_678``
     - ``ck2 nsel0 nsel1 ck8 vdd vss``
     - 76
     - 0.3 mW, about 70 FinFETs
   * - ``div_ms2``
     - ``ck8 di dq vdd vss``
     - 16
     - 0.1 mW, 24 FinFETs
   * - ``retimer``
     - ``ck ck2 di dq divi divib divq divqb vdd vss``
     - 68
     - 0.3 mW, 64 FinFETs

The ratio is set by ``nsel1`` and ``nsel0`` as in the table below. Code 3 is not used by the
logic, and the divider then counts 8 with a high time of 4.5 cycles, which is harmless.

.. list-table:: Ratio select
   :header-rows: 1

   * - ``nsel1``, ``nsel0``
     - ``div_678``
     - N
     - Ring in lock
   * - 0, 0
     - 6
     - 24
     - 6.0 GHz
   * - 0, 1
     - 7
     - 28
     - 7.0 GHz
   * - 1, 0
     - 8
     - 32
     - 8.0 GHz

TSPC divide by 2
----------------

``div_tspc2`` is the nine-transistor TSPC flop with its output fed back to its input, followed
by an inverter that drives ``ck2``. The ``en`` device sits at the foot of the evaluation stack.
With ``en`` low the precharged node stays high and the output latch holds ``q`` low, so nothing
toggles and only the ring sees the clock gates. The devices are 6 fins, which puts about 1 fF of
gate load on ``ck`` (the charge drawn from ``ck`` per edge at 4.5 GHz, divided by the supply,
was 0.7 to 1.2 fF) and keeps the stage well inside half a cycle at 12 GHz. The output
inverter (4 fins) drives the clock of ``div_678`` and the ``ck2`` pair of the retimer.

Divide by 6, 7 or 8
-------------------

``div_678`` is a four-stage Johnson counter of static master-slave flops. Each latch is a
pass gate, an inverter and a weak keeper. The first stage takes its input from one complex
gate, which feeds back ``q3`` for 6, ``q4`` for 8 and both for 7 (the 7-state Johnson
sequence). A Johnson counter has illegal states, so the third stage is given
``d3 = q2 or (q1 and q3)``. The extra term is never true in a valid state, and from any start
state the count is correct within five ``ck2`` cycles in every ratio (checked over all 16
states).

Divide by 6 and 8 give 50 % duty directly. For 7 the counter output is high for 3 of the 7
cycles. The master latch of the second stage holds ``q1`` from the falling edge of ``ck2`` on,
so it is ``q1`` delayed by half a cycle, and ``ck8`` is taken as ``q1`` or that node when
``nsel0`` is high. This stretches the high time to 3.5 cycles. The output gate is one OAI with
2-fin devices, because ``ck8`` drives the clock of ``div_ms2``.

The keepers are rvt devices with l = 100 nm, because a longer channel alone weakens these
models little (a 1-fin lvt device carries 81 % of its 20 nm current at 40 nm and 67 % at
60 nm). The rvt, 100 nm keeper carries 38 % (NMOS) and 27 % (PMOS) of a 1-fin lvt device, so
a 1-fin pass gate overwrites it. The feedback and correction gates are 2 fins, because they
must also overdrive the keeper through the pass gate. Every pass gate is fed from a driven node.

Master-slave divide by 2
------------------------

``div_ms2`` is a pair of static latches of the same kind, with one inverter in the loop so
that both pass gates are fed from driven nodes. ``di`` is the slave and changes on the rising
edge of ``ck8``. ``dq`` is the master and changes on the falling edge, a quarter of the output
period later. The latch output inverters are 2 fins because they drive the ``ck2`` pair of the
retimer. ``ck8`` runs at 500 MHz in lock at every ratio.

Retimer
-------

The first pair samples ``di`` and ``dq`` on both edges of ``ck2``. Every ``ck2`` edge follows
a ring edge by one TSPC delay, so the pair samples once per ring cycle with that fixed offset.
A pair that sampled only on the rising edge of ``ck2`` would round the I/Q spacing to an even
number of ring cycles. At N = 28 the quarter period is 7 ring cycles and ``dq`` moves on the
falling edge of ``ck2``, so that pair would give 6 or 8 cycles, an error of 12.9°. Each
double-edge flop is two dynamic clocked-inverter latches of opposite phase, each followed by
an inverter, and a pass-gate mux that selects the latch which has just closed. The inverters
keep the mux from sharing charge with a floating node.

The second pair is two TSPC flops on the ring clock. Their data changes one TSPC delay plus
one clock-to-output delay after a ring edge, and they sample it on the next ring edge. Two
1-fin inverters with l = 40 nm in each phase move the data change to about 40 ps after the
ring edge, which keeps at least 26 ps of hold at the fast corners. The ring clock load of the
pair is 7 fins per flop.

The outputs are inverters sized for their loads: ``divi`` 4 fins (4 fF of RCPD switch gates,
FD and logic clock), ``divq`` 3 fins (3 fF), ``divib`` and ``divqb`` 2 fins (2 fF). The
complementary outputs are taken from the true outputs, so ``divib`` and ``divqb`` trail by one
inverter delay.

Results
-------

The figures come from ``benches/tb_divider.sp``, which drives the whole chain from a
trapezoid ring clock (15 % edges) through 100 Ω and two inverters, with 4, 2, 3 and 2 fF on
``divi``, ``divib``, ``divq`` and ``divqb``. ``setup_ps`` is the time from the last data
change at the input of the ring-clocked pair to the sampling ring edge, and ``hold_ps`` the
time from that edge to the next change, each the worst of both phases and both directions. ``setup2_ps`` and ``hold2_ps`` are the
same figures for the ``ck2`` pair, referred to the rising edge of ``ck2``. Power is the chain's
own supply, without the ring's drive of ``ck``.

.. list-table:: Whole chain, ``benches/tb_divider.sp``
   :header-rows: 1

   * - Corner
     - N
     - fout_mhz
     - iq_deg
     - duty8_pct
     - setup_ps
     - hold_ps
     - setup2_ps
     - hold2_ps
     - power_uw
     - Deck
   * - tt
     - 24
     - 250.0
     - 89.90
     - 50.5
     - 124.9
     - 41.0
     - 109.3
     - 36.2
     - 18.5
     - final
   * - tt
     - 28
     - 250.0
     - 89.95
     - 50.8
     - 101.4
     - 34.0
     - 81.2
     - 39.1
     - 20.4
     - final
   * - tt
     - 32
     - 250.0
     - 89.90
     - 50.5
     - 83.1
     - 41.1
     - 67.6
     - 36.1
     - 22.2
     - final
   * - ss_cold
     - 24
     - 250.0
     - 89.89
     - 50.7
     - 119.7
     - 46.5
     - 97.4
     - 41.3
     - 14.8
     - before chgtol
   * - ss_cold
     - 28
     - 250.0
     - 89.94
     - 50.8
     - 96.1
     - 38.1
     - 70.9
     - 44.9
     - 16.3
     - before chgtol
   * - ss_cold
     - 32
     - 250.0
     - 89.89
     - 50.7
     - 78.0
     - 46.6
     - 55.2
     - 41.5
     - 17.8
     - final
   * - ff_hot
     - 24
     - 250.0
     - 89.90
     - 50.5
     - 127.4
     - 37.7
     - 116.2
     - 33.5
     - 24.6
     - before chgtol
   * - ff_hot
     - 28
     - 250.0
     - 89.94
     - 50.7
     - 104.5
     - 31.6
     - 86.8
     - 35.9
     - 27.1
     - before chgtol
   * - ff_hot
     - 32
     - 250.0
     - 89.90
     - 50.5
     - 86.3
     - 37.3
     - 74.3
     - 33.4
     - 29.4
     - final
   * - ss_hot
     - 24
     - 250.0
     - 89.87
     - 50.7
     - 111.1
     - 54.9
     - 94.9
     - 43.5
     - 16.0
     - before chgtol
   * - ss_hot
     - 28
     - 250.0
     - 89.93
     - 51.0
     - 87.6
     - 45.1
     - 65.3
     - 47.7
     - 17.6
     - before chgtol
   * - ss_hot
     - 32
     - 250.0
     - 89.87
     - 50.7
     - 69.5
     - 54.9
     - 53.2
     - 43.4
     - 19.2
     - before chgtol
   * - ff_cold
     - 24
     - 250.0
     - 89.91
     - 50.4
     - 132.6
     - 32.7
     - 118.0
     - 32.3
     - 22.7
     - before chgtol
   * - ff_cold
     - 28
     - 250.0
     - 89.95
     - 50.6
     - 110.0
     - 26.9
     - 90.9
     - 34.2
     - 25.0
     - before chgtol
   * - ff_cold
     - 32
     - 250.0
     - 89.92
     - 50.5
     - 92.4
     - 31.5
     - 76.0
     - 32.3
     - 27.3
     - before chgtol

The runs marked "before chgtol" were made with the same deck before the charge tolerance
option was added. The points run with both decks agree within 0.5 ps and 0.1 µW.

Every run holds at least 26 ps of hold and 69 ps of setup at the ring-clocked pair, and the
tightest point is hold at ff_cold, N = 28. The I/Q spacing sits 0.05 to 0.13° below 90°
(0.6 to 1.5 ps). ``divi`` carries 1 fF more than ``divq``, and the offset was not traced further. The chain draws 15 to 30 µW, well inside
its budget of 1.1 mW.

You can run one point with ``python3 -m kasro.bench tb_divider --corner tt`` once the bench is
registered, or by hand with ``python3 -m kasro.spice RUNFOLDER --corner CORNER`` and ngspice in
that folder. Set ``.param ratio`` to 24, 28 or 32, and the ring frequency follows.

Each block was also run on its own, clocked from a trapezoid source through 100 Ω and
two inverters and loaded by its real next stage (``div_678`` and the retimer for
``div_tspc2``, ``div_ms2`` for ``div_678``, the retimer for ``div_ms2``).

.. list-table:: Block benches
   :header-rows: 1

   * - Block
     - Corner and clock
     - Result
     - Power
   * - ``div_tspc2``
     - tt, 4.5, 8 and 12 GHz
     - divides by 2, ``ck2`` rises 10.0 ps and falls 16.0 ps after ``ck``
     - 5.3, 9.5 and 14.2 µW
   * - ``div_tspc2``
     - tt, 8 GHz, ``en`` low
     - ``ck2`` stays low
     - under 0.01 µW
   * - ``div_tspc2``
     - ss_cold, 4 and 10 GHz
     - divides by 2
     - 3.8 and 9.5 µW
   * - ``div_tspc2``
     - ff_hot, 5, 12 and 15 GHz
     - divides by 2
     - 7.8, 18.3 and 22.8 µW
   * - ``div_678``
     - tt, ``ck2`` at 4 GHz, ratios 6, 7, 8
     - exact ratio, ``ck8`` duty 50.7, 50.6 and 50.5 %
     - 6.0, 5.3 and 4.7 µW
   * - ``div_678``
     - tt, ``ck2`` at 6 GHz, ratio 7
     - exact ratio, duty 50.9 %
     - 8.0 µW
   * - ``div_ms2``
     - tt, ``ck8`` at 500 MHz with 300 ps edges
     - ``dq`` 91.3° after ``di``
     - 0.5 µW

The spacing of ``di`` and ``dq`` follows the duty and edges of ``ck8``, and the retimer removes
it. In the whole chain the retimed spacing is within 0.13° of 90°.

I/Q and retiming bench
----------------------

The ``divider`` command bench runs the chain as the closed loop wires it and prints the I/Q
error with mismatch and the margins of both retiming pairs. Sign-off runs it at every corner.
You run it at one corner with ``signoff sim signoff/kasro.toml divider --corner tt``.

The ring clock runs at 6, 7 or 8 GHz through 100 Ω and two inverters (4 and 8 fins). Its
source is the tanh of a sine with 10-90 % edges of 12 % of a ring cycle, as fast as a
trapezoid with 15 % edges. A pulse source puts a breakpoint on each of its corners, and ngspice
then takes about four short steps after each, which cost a third of every run, so the bench
uses the smooth source. The RCPD is the load on the four outputs. Its tails are biased with
10 µA on ``ibn`` and ``ibp``, the trim is ``0011`` and a 250 MHz reference in quadrature
switches it. A further 2 fF on ``divi`` and 1 fF on ``divq`` stand for the FD and the logic
clock.

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Deck
     - N
     - Mismatch
     - Start and length
     - Steps a ring cycle
   * - Whole chain
     - ``div_tspc2``, ``div_678``, ``div_ms2``, ``retimer`` and the RCPD (204 FinFETs with
       the clock buffer)
     - 24, 28, 32
     - none
     - ``uic``, 8.7 ns, read from 2.5 ns
     - 50
   * - Seeds
     - ``div_678``, ``div_ms2``, ``retimer`` and the RCPD, with ``ck2`` from its own source
       (196 FinFETs with both buffers)
     - 32
     - seeds 1 to 32
     - the whole chain's state 1 to 2 ring cycles ahead of a rising ``divi``, and three
       quarters of an output period from that edge
     - 36

Each seed gives every FinFET of ``div_678``, ``div_ms2`` and the ``retimer`` its own
``delvtrand``, drawn from a normal distribution with a sigma of 15 mV/sqrt(nfin) by NumPy's
default generator seeded with the seed number. A subcircuit that is used twice gets one copy
per instance, so no two devices share a draw. The RCPD and the clock buffers have no mismatch.

The reduced deck of the plan holds only the last ÷6-8 stage. The blocks are fixed, so the
whole ``div_678`` is in it and only ``div_tspc2`` is taken out. ``ck2`` then comes from its
own source and buffer, delayed by the ``ck2`` edge delays that the whole chain shows at
N = 32 at that corner. At tt the reduced deck's ``ck2`` follows ``ck`` about 1 ps later than
the whole chain's on each edge, which moves the ``ck2`` pair's margins by about as much.

The latches have no operating point, so a whole-chain run starts from ``uic``. The Johnson
counter corrects any start state within five ``ck2`` cycles, and the reading starts after 20
ring cycles at N = 32 (2.5 ns), a whole number of them so that the seed runs keep the clock's
phase. The whole-chain run at N = 32 also prints the voltage of
every net of the reduced deck at 32 moments one ring cycle apart. A seed run starts from the
last of these states that lies at least one ring cycle ahead of a rising ``divi``, with every
source shifted to that moment, so it skips the start-up of its own chain and its first
``divi`` edge falls within two ring cycles. The device-internal nodes of the FinFETs start at
zero and settle within a few picoseconds. The run ends half a ring cycle after the falling
``divq`` that follows, which is at most 0.83 of an output period at 8 GHz. Seeds run at 36 steps a ring cycle
against the 50 of the whole chain. A hand run of seed 1 at tt with 40 in place of 50 moved its
views by up to 0.012°, and leaving out the charge tolerance option alone moved them by up to
0.022°, so the solver's own spread is of that order. The figures at tt below show what the
whole change moved.

A run that the smooth clocks stop with a too-small time step runs again on pulse clocks with the
same mid-rail times, and so does every run of the bench after it, and the bench prints that it
did and how many runs were pulsed (``pulse_clock_runs``). At ff_cold the smooth clock stops the
whole chain at N = 24 at 2.9 ns (at ``vdd``), and the first seed at 1.1 ns (at the clock
buffer's input, ``ck_g0``) even with a charge tolerance of 1e-17. That tolerance let the whole
chain finish, in 4,676 steps where 2,610 would do, and 10 fF on the buffer input did not help. The pulse
clocks run at every corner, at about 1.5 times the steps.

Reading the figures
~~~~~~~~~~~~~~~~~~~

The I/Q error is the time from each in-phase edge to the next quadrature edge of the same
polarity, less 90°, in degrees of the 4 ns output period. It is read on rising and on falling
edges of both the true pair (``divi``, ``divq``) and the complementary pair (``divib``,
``divqb``), which gives four views (``i_rise``, ``i_fall``, ``ib_rise``, ``ib_fall``). A
negative error means that the quadrature output comes early.

Each run is read in one window from its first in-phase edge. The in-phase edges must alternate
half an output period apart, within 1 % of the period, so a wrong ratio or a missing edge fails
the run rather than giving a figure. A whole-chain window holds three in-phase edges, a whole
output period, and a seed window holds two. Every in-phase edge must be followed by exactly one
quadrature edge of its polarity before the next in-phase edge, and a spacing more than 45° from
90° (a swapped or inverted pair) fails as well. A slip of one ring cycle at either pair reads
as 11 to 15° in that run.

Setup is the time from a data change at a pair's input to the next sampling edge, and hold the
time from the sampling edge before it. The ring-clocked pair samples ``xret.sid`` and
``xret.sqd`` on the rising edges of ``ck``, and the ``ck2`` pair samples ``di`` and ``dq`` on
both edges of ``ck2``. A seed window starts 1 to 2 ring cycles ahead of its first ``divi``
edge, so the ``di`` change behind that edge can fall before it, and ``seed_margin_min_ps``
then covers the other three changes of each pair.

.. list-table:: Printed figures
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``sch_iq_err_3sigma_deg``
     - For each view, the largest error of the three whole-chain runs plus three standard
       deviations of the 32 seeds, and the worst view of the four
     - at most 2 (``iq_error``)
   * - ``sch_retimer_margin_ps``
     - The smallest setup or hold of both pairs over the three whole-chain runs
     - at least 20 (``retimer_margin``)
   * - ``nNN_setup_ps``, ``nNN_hold_ps``
     - Ring-clocked pair at N = NN
     -
   * - ``nNN_setup2_ps``, ``nNN_hold2_ps``
     - ``ck2`` pair at N = NN
     -
   * - ``iq_sys_deg``, ``iq_sigma_deg``
     - Largest whole-chain error of any view, and the seeds' sigma in the worst view
     -
   * - ``seed_margin_min_ps``
     - Smallest setup or hold of any seed
     -
   * - ``divider_steps``, ``divider_cpu_min``
     - Time steps of all runs, and the CPU-minutes of the bench and its simulations
     -

Bench results
~~~~~~~~~~~~~

The figures below come from the schematic, in sign-off's runs of the bench
(``signoff sim signoff/kasro.toml divider --corner C``), one corner at a time on one core
while the other seven cores ran other benches.

.. list-table:: Whole chain at tt, no mismatch (I/Q error in degrees)
   :header-rows: 1

   * - N
     - ``i_rise``
     - ``i_fall``
     - ``ib_rise``
     - ``ib_fall``
     - Ring pair setup, hold (ps)
     - ``ck2`` pair setup, hold (ps)
     - Chain power (µW)
   * - 24
     - -0.270
     - -0.179
     - -0.291
     - -0.301
     - 124.8, 40.8
     - 115.4, 36.1
     - 17.8
   * - 28
     - -0.237
     - -0.138
     - -0.266
     - -0.267
     - 101.3, 34.1
     - 81.4, 39.0
     - 19.4
   * - 32
     - -0.274
     - -0.181
     - -0.295
     - -0.318
     - 83.2, 40.7
     - 73.6, 36.1
     - 21.5

.. list-table:: Seeds 1 to 32 at tt, N = 32 (degrees)
   :header-rows: 1

   * - View
     - Largest whole-chain error
     - Seeds' mean
     - Seeds' sigma
     - Largest error plus 3 sigma
   * - ``i_rise``
     - 0.274
     - -0.248
     - 0.025
     - 0.349
   * - ``i_fall``
     - 0.181
     - -0.192
     - 0.036
     - 0.289
   * - ``ib_rise``
     - 0.295
     - -0.296
     - 0.043
     - 0.425
   * - ``ib_fall``
     - 0.318
     - -0.283
     - 0.040
     - 0.439

The I/Q error holds under a quarter of its limit, and the mismatch adds less than the
systematic part. The complementary views spread more than the true pair because their own
inverters add mismatch. Every whole-chain run reads ``divq`` 1.5 to 3.5 ps early. The block
bench, with fixed capacitors in place of the RCPD, read 0.05 to 0.13° there, and the difference
was not traced further. No seed slipped a ring cycle.

.. list-table:: Every corner (schematic)
   :header-rows: 1

   * - Corner
     - ``sch_iq_err_3sigma_deg`` (worst view)
     - ``iq_sys_deg``
     - ``iq_sigma_deg``
     - ``sch_retimer_margin_ps`` (where)
     - ``seed_margin_min_ps``
     - Time steps
     - CPU-minutes
   * - tt
     - 0.439 (``ib_fall``)
     - 0.318
     - 0.040
     - 34.1 (ring pair hold, N = 28)
     - 36.0
     - 42,910
     - 6.02
   * - ss_hot
     - 0.620 (``ib_fall``)
     - 0.448
     - 0.057
     - 43.2 (``ck2`` pair hold, N = 32)
     - 44.0
     - 40,678
     - 5.33
   * - ss_cold
     - 0.540 (``ib_rise``)
     - 0.357
     - 0.063
     - 38.5 (ring pair hold, N = 28)
     - 42.7
     - 41,498
     - 5.44
   * - ff_cold
     - 0.314 (``ib_rise``)
     - 0.233
     - 0.027
     - 26.4 (ring pair hold, N = 28)
     - 31.2
     - 64,233 (pulse clocks)
     - 7.58
   * - ff_hot
     - 0.383 (``ib_fall``)
     - 0.284
     - 0.033
     - 31.4 (ring pair hold, N = 28)
     - 32.5
     - 44,036
     - 6.63

Both rows hold at every corner: the I/Q error stays under a third of its 2° limit, and the
smallest retiming margin (26.4 ps, ring pair hold at ff_cold, N = 28) keeps 6 ps over its
20 ps. The slow corners read ``divq`` up to 5 ps early (``ib_fall`` at ss_hot, N = 32, -0.448°).
The runs at tt, ss_hot, ss_cold and ff_hot were made at commit 1caa950 and used the smooth
clocks throughout. Commit 290cdc2 only adds the fallback to pulse clocks, which none of them
needed, and the ff_cold run was made at that commit. The CPU-minutes were
measured with every core of the machine busy, and the same decks took 5.3 to 6.6 CPU-minutes
for 40,678 to 44,036 steps, so part of the spread is the load and not the corner. At ff_cold
every run fell back to the pulse clocks (``pulse_clock_runs`` 35), which cost 7.58
CPU-minutes.

Cost
~~~~

The first version of the bench started every seed from ``uic`` with pulse sources and read it
over a period and a half, and took 16.1 CPU-minutes at tt (150,312 time steps, commit 0fe0929).
A profile of one seed run at tt showed 5,080 accepted steps where 3,560 would do at 50 a ring
cycle, the rest spent after the breakpoints of the pulse sources. Newton took 3.3 to 3.6
iterations a step, and the device evaluation took 91 % of the run at about 1.8 ms an iteration
for 196 FinFETs. Tighter or looser tolerances (``reltol``, ``abstol``, ``vntol``) and the
``bypass`` option changed the iterations by at most 10 %. Every seed run spent 1 to 2.5 ns on
its start-up before its first ``divi`` edge, and of the 1.6 output periods after that edge about
half only fed the reader's check of the period. The bench therefore uses the smooth clock sources, starts each
seed from the whole chain's state, reads one window, and runs the seeds at 36 steps a ring
cycle. Seeds at 25 steps a ring cycle stopped with a too-small time step at the clock buffer's
input (``ck_g0``), so that step was not used.

.. list-table:: Figures at tt before and after, schematic
   :header-rows: 1

   * - Figure
     - Commit 0fe0929
     - Commit 1caa950
     - Change
   * - ``sch_iq_err_3sigma_deg``
     - 0.418 (``ib_rise``)
     - 0.439 (``ib_fall``)
     - +0.021
   * - ``sch_retimer_margin_ps``
     - 34.0 (ring pair hold, N = 28)
     - 34.1 (ring pair hold, N = 28)
     - +0.1
   * - Whole-chain margins, each pair and ratio
     - see above
     - see above
     - 0.3 ps at most
   * - ``seed_margin_min_ps``
     - 33.1
     - 36.0
     - a seed window misses one change
   * - Time steps
     - 150,312
     - 42,910
     -
   * - CPU-minutes
     - 16.1
     - 6.02
     -

The largest move of a single whole-chain view is 0.026° (``ib_fall`` at N = 32), and of a
seeds' sigma 0.003°. The seed runs now drive the RCPD with the reference in the phase that the
whole chain had at the kept state, where each seed used to find its own phase from its start-up,
and hand runs of seed 1 moved its ``ib_fall`` view by 0.03° between a start from ``uic`` and a
start from the kept state, while the change of clock source alone moved it by 0.001°.

Behavioural views
-----------------

``behav/dividers.sp`` holds ``div_tspc2_behav``, ``div_678_behav``, ``div_ms2_behav`` and
``retimer_behav`` with the same ports, built from XSPICE flops and gates between ADC and DAC
bridges. Every bridge, gate and flop delay is set explicitly, because the XSPICE default of
1 ns is longer than a ring cycle. Each block has one delay parameter from its clock edge
(``tspc2_delay``, ``div678_delay``, ``ms2_delay``, ``retimer_delay``), fitted to the transistor
chain at tt. Only ``retimer_delay`` sets the output phase, and the others only need to keep each
sampling window on the same edge as the transistors.

The view was checked against the transistor chain at tt in one deck, with both chains clocked
from the same trapezoid source through their own 100 Ω and inverter buffers, and each measured
against its own clock. The latency is counted from the ring edge that launches a rising ``di``
to the rising ``divi`` that it causes.

.. list-table:: Behavioural view against transistors, tt
   :header-rows: 1

   * - N
     - Latency, transistors
     - Latency, behavioural
     - Output phase error
     - I/Q, transistors
     - I/Q, behavioural
   * - 32
     - 271.39 ps
     - 271.39 ps
     - 0.00 ps
     - 89.90°
     - 90.00°
   * - 28
     - 306.98 ps
     - 307.24 ps
     - 0.27 ps
     - 89.94°
     - 90.00°

Both latencies are two ring cycles plus the 21.4 ps output delay. The N = 32 run is the one the
delays were fitted to, so the N = 28 run is the independent check. For another corner, set
``retimer_delay`` to the ``tdel_ps`` that the whole-chain bench prints there (15.4 ps at
ff_cold, 18.1 ps at ff_hot, 25.9 ps at ss_cold and 30.5 ps at ss_hot, all at N = 32). The
other delays move by similar fractions and only need to stay inside their windows.

Design failures
---------------

The failures below were met in simulation while the blocks were designed. Each is listed with
its cause and the change that fixed it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every ``div_678`` flop stuck near mid-rail at tt.
     - The keepers were lvt devices at l = 40 nm, which carry 81 % of a 20 nm device in
       these models, so the 1-fin pass gates could not overwrite them.
     - Keepers became rvt devices at l = 100 nm (38 % and 27 % of a 1-fin lvt device).
   * - The third counter stage toggled at the clock rate, and ``div_ms2`` would not divide.
     - A pass gate was fed from the held slave node of the stage before it (``q3`` taken
       from the slave node, and the slave node of ``div_ms2``), so the two held nodes shared
       charge when the gate opened.
     - Every pass gate is fed from an inverter or gate output. The correction gate was
       rewritten on the inverted outputs so the third stage stores ``q3`` directly, and
       ``div_ms2`` gained a feedback inverter.
   * - At N = 24 (``ck2`` at 3 GHz) the counter divided by 7 in place of 6.
     - The 1-fin feedback gate, with two PMOS in series, could not restore ``d1`` after the
       master pass gate opened onto the held node. ``d1`` dipped for 140 ps across the
       sampling edge.
     - The feedback and correction gates were made 2 fins.
   * - Hold at the ring-clocked pair was 24 ps at tt, N = 32.
     - The ``ck2`` pair switches one TSPC delay and one mux delay after the ring edge, which
       is only about 25 ps.
     - Two 1-fin inverters with l = 40 nm in each phase. Hold became 41 ps at tt and at least
       26 ps at every corner.
   * - Runs stopped with a too-small time step at the clock buffer input (``g0``). The
       whole chain stopped at ff_cold for N = 24 and 28 with a sine source, and the block
       benches stopped at several frequencies with either a sine or a trapezoid source.
     - The buffer alone, with no divider, stops the same way, so the cause is the solver at
       a node loaded only by a gate, not the divider.
     - A charge tolerance of 1e-16 (``.option chgtol=1e-16``) lets every run finish. The
       whole-chain bench also uses a trapezoid source with 15 % edges.

Open points
-----------

- ``div_678`` has 76 FinFETs against about 70, and the ``retimer`` 68 against 64. The chain
  has 172 against 170. The extra devices are the self-correcting gate and the hold delay.
- The ring sees about 1.1 fF from ``div_tspc2`` and 7 fins of clock gates in each flop of the
  ring-clocked pair, which the ring bench should include.
- The doubled-wire study has not been run.
- At ff_cold the smooth clocks stop the runs at the clock buffer, so the bench runs there on
  pulse clocks at 7.58 CPU-minutes against the 6 budgeted, and at ff_hot and tt it took 6.63
  and 6.02 with the machine fully loaded.
- The seed runs drive the RCPD with the reference in whatever phase the whole chain has at the
  kept state, not the phase of lock (``refi`` on the ``divi`` edges). That phase moved one
  seed's view by 0.03°.
- The behavioural delays are fitted at tt only.
- The ``div_tspc2`` block bench at ss_cold and 3 GHz still stops with a too-small time step at
  the buffer input, even with the tighter charge tolerance, so the low end of the ss range is
  not shown.
