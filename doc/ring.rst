Ring oscillator
===============

The ring is three current-starved inverters in a loop. Each stage output carries a fixed
FinFET load and a 5-bit binary bank of switched FinFET capacitors, and one inverter buffers
the third stage onto ``ck``. The starving current is set at one mirror node, ``ibr``, and is
copied into a PMOS starver above and an NMOS starver below every stage. Three currents meet at
that node: the fixed share ``ibr``, which the bias block sinks, a tuning share controlled by
``vt``, and a centring share controlled by ``vtr``. In the schematic ring bench at tt the ring covers 4.52 to 9.97 GHz
over the 32 bands, band 6 holds 8 GHz at ``vt`` = 0.345 V with a gain of 2.20 GHz/V, and the
ring draws 2.07 mW there.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Dir
     - Function
   * - ``vt``
     - in
     - Tuning voltage from the loop filter. It drives one gate only, so it sees no DC load.
   * - ``vtr``
     - in
     - Centring trim from ``track``, usable from 0.15 V to ``vdd`` - 0.15 V. A higher ``vtr``
       makes the ring faster. It drives one gate only.
   * - ``en``
     - in
     - High enables the ring. Low stops it and its current. It only switches, and no share of
       the current depends on its level.
   * - ``ibr``
     - in
     - Mirror node. The bias block sinks the fixed share from it, 180 µA/``rfac`` nominal. In a
       DC sweep of the schematic the node sits at 0.28 V or more at ss_cold.
   * - ``band0`` to ``band4``
     - in
     - Band code, binary, ``band4`` the most significant bit. A 1 switches that bank element in,
       so band 0 is the fastest and band 31 the slowest.
   * - ``ck``
     - out
     - Rail-to-rail ring clock to the TSPC divider, the output buffer and the retimer.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground.

Operation
---------

You set the band first and then let the loop move ``vt`` inside the control window of 0.20 to
0.50 V, with ``vtr`` held at ``vdd``/2 by ``track``. Once the loop is locked, ``track`` moves
``vtr`` slowly until ``vt`` sits at ``vmid`` again, which takes up the drift of the die with
temperature and supply.

The fixed share comes from the bias block, which makes it flat over temperature and supply and
inverse to ``rfac``. The ring passes it straight into its slvt mirror diode, so nothing in the
ring adds a dependence on ``en`` or ``vdd`` to it. The first ring drew its fixed share through a
36-fin FinFET with its gate on ``en``, which carried 1.12 mA in a DC operating point of that
schematic at tt, band 8 and ``vt`` = 0.333 V (its 8 GHz point). The
mirror was then scaled down 3.6 times (diode 288 to 80 fins), so that share corresponds to
311 µA now. With the tuning and centring shares added, 180 µA of ``ibr`` puts 8 GHz in band 6
at tt.

The tuning share is an slvt NMOS of 64 fins with a 7 kΩ resistor (scaled by ``rfac``) in its
source. Most of its transconductance is set by the resistor, so the tuning gain scales with
1/``rfac`` as ``ibr`` does, and Kvco at 8 GHz stays within 1.76 to 2.34 GHz/V over corners.
The device works in moderate inversion across the window, which keeps the gain inside the lock
points within 1.12 at every corner but ss_cold.

The centring share is an slvt NMOS of 16 fins with its gate on ``vtr`` and no degeneration.
Together with the tuning share it carries 118 µA at tt with both gates at mid-range (DC sweep
of the schematic). Because that current follows the transistor corner, it narrows the spread of
Kvco over corners. It must still move the 8 GHz band by more than the box drift at ss_cold,
where its gate sees only 0.15 to 0.515 V. Its gain over ``vtr`` is therefore strongly nonlinear, which changes
only the speed of the centring loop.

When ``en`` is low, a PMOS clamp pulls the mirror node to ``vdd``, an NMOS clamp, driven
through a small inverter, pulls the NMOS starver gates to ``vss``, and the switches under the
tuning and centring devices open. No stage conducts, and a small PMOS parks the third stage
output high so that the buffer draws no current. The ring restarts from this state when ``en``
rises, so a testbench needs no initial condition. The bias block must stop sinking ``ibr`` while
``en`` is low, because the clamp holds the node at ``vdd``.

A bank element is an NMOS capacitor with its gate on the stage output and its channel returned
to ``vss`` through a band switch. With the switch off, the channel floats and the element adds
only about a sixth of its on-state load. Because the bank is made of FinFETs, it follows the
transistor corner and not ``cfac``, and the ring holds no ideal capacitor besides the wire loads.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Device
     - Size
     - Reason
   * - Tuning share (``Nvn``, ``Rvn``)
     - slvt, 64 fins, 40 nm, 7 kΩ
     - Gain set mostly by the resistor. Fewer fins lose gain at the bottom of the window at
       ss_cold, and more fins push the device into triode at the top at ss_hot.
   * - Centring share (``Nvtr``)
     - slvt, 16 fins, 40 nm
     - Over 10 % of trim range at ss_cold, and a share that narrows the spread of Kvco over
       corners
   * - Enable switches (``Nvsw``, ``Ntsw``)
     - lvt, 16 fins, 20 nm
     - Little drop in series with the shares
   * - Mirror diode (``Ndio``)
     - slvt, 80 fins, 40 nm
     - A low diode drop keeps the mirror node high, so the shares stay saturated
   * - Mirror copy (``Nmir``, ``Nndio``)
     - slvt PMOS 20 fins, lvt NMOS 18 fins, 40 nm
     - NMOS starver gate at the same current density as the PMOS side
   * - Stage starvers (``Npst``, ``Nnst``)
     - slvt PMOS 960 fins, lvt NMOS 640 fins, 40 nm
     - 12 times the mirror input. The longer channel lowers flicker noise.
   * - Stage inverter (``Npinv``, ``Nninv``)
     - 384 and 256 fins, 20 nm
     - Strong enough that the starvers set the current
   * - Fixed load (``Nload``)
     - lvt, 992 fins, 40 nm
     - Makes the bank unit about 3.2 % of the band-0 node load
   * - Bank unit (``Ncap0``, ``Nsw0``)
     - 64 capacitor fins at 40 nm, 32 switch fins at 20 nm, doubled for each bit
     - Sets the bank's step, with a switch RC of a few ps
   * - Output buffer
     - 6 and 4 fins, 20 nm
     - Fast edges into the clock loads with a small load on the third stage

The ring holds 59 FinFET instances and one resistor.

Results
-------

The figures below come from the schematic, in ``python3 -m kasro.bench ring --corner CORNER``.
Every run loads ``ck`` with the TSPC divider, 1 fF for the output buffer and 2 fF for the
retimer, holds ``vtr`` at ``vdd``/2, and takes ``ibr`` from the bias block's output stage. The
bench measures the frequency over pairs of cycles, because the divider load makes alternate
periods differ by about 1 %.

The bias block runs from the start on its own supply, so its filtered gate is settled in the
operating point. The bench therefore keeps only the block's ``ibr`` stage (the output device,
its 500 kΩ and 1 pF gate filter and the two switches on that gate) and holds the four nodes at
the stage's edge with DC sources at their operating point, which a one-step run of the whole
ring deck gives at each temperature and supply. The rest of the block cost as much time a step
as the ring. With the stand-in and every band swept both ways, no figure moved by more than
0.02 % at tt and ff_cold (commit 80654ba).

Each band is run on its own, because switching bank bits off inside a run leaves their floating
channels settling for nanoseconds. The bands that hold 6, 7 and 8 GHz are swept from 0.10 to
0.60 V with a 4 ns ramp up and a 4 ns ramp back down, and their curve is the mean of a fit to
each ramp, which cancels the lag of the bias node. Every other band runs the same up ramp
alone, stopped at 0.54 V. Its fit from 0.16 V up is shifted by the up ramp's lag, the distance
by which the swept bands' up ramp reaches each frequency late (22 to 31 mV at the window's
centre), interpolated by band code between the swept bands. The up ramps of the even bands and
band 31 run first, and each odd band stands in as the geometric mean of its neighbours until
the bands to sweep are chosen, so an odd band swept both ways needs no up ramp of its own. That
first choice allows a lag of 27 mV, and the choice is made again once the lag is measured and
every up ramp has run, so a band that only then turns out to hold a target is swept as well. A run held at the 8 GHz point of
the chosen band checks the swept curve within 0.2 %. The curves of all 32 bands are written to
``ring_curves.csv`` in the run folder. Above about 0.52 V the curve of a band run on its up ramp
alone is extrapolated, which only the behavioural fit reads.

The gain spread at the lock points is taken between the tuning voltages where the band
reaches 20 % and 80 % of its span between ``vlo`` and ``vhi`` (2/7 and 5/7 of ``vdd``), which
is where the reach check lets the loop lock. For each of 6, 7 and 8 GHz the band is the one
whose point lies nearest the window's centre.

Each cell gives the figure from the CI run of commit ff0a158, where every band was swept both
ways with the whole bias block, and then from this tree, all from the schematic. The tt run is
of commit 22b7f85, and the other corners of commit 205cb40, which ran the up ramp alone in every
band, also in the bands it then swept both ways, so its CPU-minutes are 0.1 to 0.3 higher.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest frequency (GHz)
     - 4.5205 / 4.5208
     - 4.3719 / 4.3720
     - 4.9553 / 4.9559
     - 4.6124 / 4.6129
     - 4.2131 / 4.2126
   * - Highest frequency (GHz)
     - 9.9673 / 9.9680
     - 9.1500 / 9.1506
     - 10.6010 / 10.5992
     - 10.6445 / 10.6475
     - 9.4299 / 9.4294
   * - Smallest overlap (%)
     - 58.83 / 58.83
     - 52.67 / 52.68
     - 63.89 / 64.02
     - 58.23 / 58.45
     - 47.76 / 47.64
   * - 8 GHz band
     - 6 / 6
     - 4 / 4
     - 9 / 9
     - 8 / 8
     - 4 / 4
   * - vt at 8 GHz (V)
     - 0.3453 / 0.3453
     - 0.3951 / 0.3951
     - 0.3656 / 0.3656
     - 0.3773 / 0.3773
     - 0.3367 / 0.3367
   * - Kvco at 8 GHz (GHz/V)
     - 2.1982 / 2.1981
     - 1.7079 / 1.7079
     - 2.4638 / 2.4638
     - 2.3454 / 2.3453
     - 1.7506 / 1.7506
   * - Kvco spread in window
     - 1.3001 / 1.2998
     - 1.5390 / 1.5389
     - 1.6242 / 1.6242
     - 1.4405 / 1.4411
     - 1.1607 / 1.1607
   * - Kvco spread at the lock points, 8 GHz band
     - 1.1134 / 1.1133
     - 1.0589 / 1.0589
     - 1.1946 / 1.1946
     - 1.0983 / 1.0984
     - 1.0797 / 1.0797
   * - Same, 7 GHz band
     - 1.1174 / 1.1174
     - 1.0578 / 1.0578
     - 1.1936 / 1.1939
     - 1.1134 / 1.1139
     - 1.0692 / 1.0692
   * - Same, 6 GHz band
     - 1.1120 / 1.1121
     - 1.0583 / 1.0583
     - 1.1927 / 1.1926
     - 1.0938 / 1.0936
     - 1.0638 / 1.0639
   * - Temperature drift (%)
     - 5.6589 / 5.6587
     - 5.0118 / 5.0114
     - 0.5937 / 0.5940
     - 5.2958 / 5.2963
     - 6.7389 / 6.7234
   * - Supply drift (%)
     - 2.6855 / 2.6857
     - 1.2557 / 1.2556
     - 0.6212 / 0.6211
     - 3.9025 / 3.9030
     - 4.7851 / 4.7851
   * - Box drift (%)
     - 8.1389 / 8.1405
     - 6.9996 / 6.9998
     - 2.1794 / 2.1796
     - 8.2518 / 8.2521
     - 11.5240 / 11.5085
   * - Kvdd over Kvco
     - -1.3962 / -1.3964
     - -0.8402 / -0.8401
     - -0.2881 / -0.2881
     - -1.9016 / -1.9019
     - -3.1239 / -3.1239
   * - Band span (%)
     - 7.7088 / 7.7087
     - 6.1122 / 6.1123
     - 8.1679 / 8.1679
     - 8.1853 / 8.1849
     - 6.4087 / 6.4087
   * - Trim range (%)
     - 56.3081 / 56.3084
     - 36.1268 / 36.1266
     - 35.9918 / 35.9918
     - 71.6058 / 71.6052
     - 72.2093 / 72.2092
   * - Tracking margin (%)
     - 44.7575 / 44.7562
     - 26.4396 / 26.4391
     - 30.1301 / 30.1300
     - 59.7257 / 59.7250
     - 57.8873 / 57.9028
   * - Power at 8 GHz (mW)
     - 2.0727 / 2.0727
     - 1.5595 / 1.5594
     - 1.6646 / 1.6646
     - 2.9821 / 2.9821
     - 2.8852 / 2.8852
   * - One-ramp lag (%)
     - 0.7322 / 0.7263
     - 0.7360 / 0.7233
     - 0.7211 / 0.7189
     - 0.6689 / 0.6615
     - 0.6640 / 0.6492
   * - Mean against held point (%)
     - 0.0347 / 0.0349
     - 0.0070 / 0.0066
     - 0.0463 / 0.0463
     - 0.0478 / 0.0478
     - -0.0115 / -0.0115
   * - CPU-minutes
     - 12.95 / 4.35
     - 12.14 / 4.56
     - 12.55 / 4.74
     - 12.31 / 4.49
     - 12.10 / 4.24

The bench took 12.1 to 13.0 CPU-minutes a corner in the CI run of ff0a158 and takes 4.3 to
4.7 now, most of it in the up ramps alone. Every figure stays within 0.05 % in frequency, 0.05 %
in the gain spreads, 0.22 points in the smallest overlap and 0.016 points in the drift terms of
the CI run. The one-ramp lag is now the largest over the three bands swept both ways, where it
was the largest over all 32, so it reads 0.3 to 2.2 % lower.

The range rows hold at every corner with more than 5 % margin. The lowest frequency is at most
4.96 GHz (at ss_cold) against 6.0, the highest at least 9.15 GHz (at ss_hot) against 8.0, and
adjacent bands overlap by at least 47.8 % of the narrower span. Two aims are missed. The gain
spread at the lock points is 1.19 at ss_cold against 1.15, in the 6, 7 and 8 GHz bands alike,
because the tuning device is near weak inversion at the bottom of the window there. Kvco at
8 GHz spreads 1.44 over corners (1.71 GHz/V at ss_hot to 2.46 GHz/V at ss_cold) against 1.32.
Kvco is taken at each corner's 8 GHz point with ``vtr`` at mid-range, which lies 0.34 to 0.40 V
rather than at ``vmid``. Much of that spread follows ``rfac``, because the tuning share is
degenerated by a resistor, and it is the largest part of the loop-gain spread in the model's
note.

CPU-minutes include every ngspice run and were measured while runs on every other core shared the
machine.

The plain testbench ``python3 -m kasro.bench tb_ring --corner tt`` steps band 6 through 0.30,
0.35 and 0.40 V and prints 8.01 GHz, 2.25 GHz/V and 2.07 mW at 0.35 V, with ``ibr`` from the
bias block.
``doc/plots/ring_tuning_tt.png`` shows the 32 bands of the tt run.

Drift and tracking
------------------

With the 8 GHz band and ``vt`` at its 8 GHz point, and ``vtr`` frozen at the corner's
``vdd``/2, the bench holds the ring at -40 and 125 °C at the corner's supply, at 0.665 and
0.735 V at the corner's temperature, and at the four corners of that box. Each point is a
held run of 3.6 ns, measured over its last 2.0 ns. The figures are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - ``sch_drift_temp_pct``
     - Span of the frequency over -40 °C, the corner's temperature and 125 °C, in % of 8 GHz
   * - ``sch_drift_vdd_pct``
     - Span over 0.665 V, the corner's supply and 0.735 V, in % of 8 GHz
   * - ``sch_drift_box_pct``
     - Largest minus smallest frequency over all nine held points, in % of 8 GHz
   * - ``sch_kvdd_ratio``
     - df/dvdd between 0.665 and 0.735 V at the corner's temperature, over Kvco at the 8 GHz
       point
   * - ``sch_track_range_pct``
     - Frequency moved by ``vtr`` from 0.15 V to ``vdd`` - 0.15 V, in % of 8 GHz
   * - ``sch_track_margin_pct``
     - Trim range less the box drift, 0.3 of the band's span over the window, and 40 mV of
       ``vt`` converted with Kvco for ``track``'s offset. It must be at least 0.

The box drift runs from 2.2 % at ss_cold to 11.5 % at ff_hot. The temperature term is largest
at the ff corners, because the tuning and centring shares are referred to ground and carry more
current when hot, and they are largest at ff. The supply gain is negative at every corner
(Kvdd/Kvco from -0.29 at ss_cold to -3.1 at ff_hot), because with a fixed current a higher
supply means a larger swing to charge. The trim still leaves a margin of at least 26.4 % (at
ss_hot), so ``track`` can hold 8 GHz over the whole box at every corner.

The held runs put a ``.temp`` line and a ``.param vdd`` line after the header. A pytest case
runs one FinFET with such lines and checks that the temperature and the supply really change.

The bias block runs in the held runs too, so the drifts include its own (``ibr`` moves 2.8 %
over temperature and 2.5 to 2.8 % over supply). The first runs, with an ideal sink in place of
the bias block, gave box drifts 0.3 to 1.0 % smaller.

Behavioural view
----------------

``behav/ring.sp`` holds ``ring_behav``. It integrates the frequency into a phase on a 1 F
capacitor and shapes the phase into a rail-to-rail clock with 15 ps edges through 100 Ω. The
frequency is a cubic in ``vt`` for each band, with coefficients given as ``.param`` lines, and
``vtr`` adds ``ring_kvtr`` times its distance from ``vdd``/2. Its ports are the ring's, and its
built-in tt fit was written by the ring bench from its tt run. The ring bench writes a corner's own
fit (``vtr`` at ``vdd``/2) to ``ring_behav_params.sp`` in its run folder, and you include that
file after ``behav/ring.sp`` to use it.

Noise repair
------------

The ring in this tree sets its noise by its bias. Its starvers take their gates from diode
mirrors of current gain 12 (PMOS line) and 35 (NMOS line) with no filter, and ``bias`` filters
``ibr``'s gate with 500 kΩ and 1 pF. The jitter estimate of the model bench (model estimate
with schematic inputs, commits fd77dce and f0f67f3) gives 7.2 to 7.8 ps and a FoM of -143.2 to
-148.4 dB at the five corners, of which the 500 kΩ resistor alone is 6.2 to 6.5 ps and the
mirror lines 3.4 to 3.5 ps, while the stage devices alone would reach -159.9 to -164.1 dB.

A repaired ring is built and measured on the ``ring`` branch (commit 7bec251) and is not merged
yet, because the whole transistor loop at tt does not pass its settled test on it (see below).
Its changes are these:

* The PMOS line is filtered by 20 kΩ and 150 pF returned to ``vdd``, and the NMOS line by
  20 kΩ and 300 pF. Each filter is sized by its share of the integrated jitter through the
  loop's error transfer, and together they add at most 0.053 of the stages' jitter variance
  (ff_cold, by hand calculation at a bandwidth of 8.6 MHz).
* Slvt switches short both resistors while ``en`` is low or ``hold`` is set, and an eight-times
  copy of the NMOS mirror joins in by its gates, so the line settles in about 40 ns at tt. The
  line time constants R·C are 3.0 and 6.0 µs at tt, 4.32 and 8.64 µs at ss_hot and 1.92 and
  3.84 µs at ff_cold.
* ``vt`` reaches the stages through mirrors of current gain 5/3 with no filter (a 384-fin
  device over 1.17 kΩ), so the loop's control path keeps its speed.
* ``bias`` drops its 500 kΩ and 1 pF filter, whose noise the PMOS line filter now covers.

The ring grows from 59 to 84 FinFETs and carries 450 pF of line capacitance. The figures below
are the schematic's, from the ring and model benches on the branch (commit f6b8954 for the ring
bench and 7bec251 for the model bench), and the jitter estimate's (commit 7148b8a).

.. list-table::
   :header-rows: 1

   * - Figure
     - Ring in this tree
     - Repaired ring
   * - Lowest frequency, highest frequency (GHz), worst corner
     - 4.96, 9.15
     - 4.86, 9.38
   * - Smallest band overlap (%)
     - 47.6
     - 48.1
   * - Tracking range left (%), worst corner
     - 26.4
     - 24.4
   * - Ring power at tt (mW)
     - 2.07
     - 2.24
   * - ``loop_gain_ratio`` at ss_hot
     - 0.711
     - 0.807
   * - ``jitter_est_ps``, worst corner
     - 7.82 (ff_hot)
     - 1.45 (ss_hot)
   * - ``ring_fom_db``, worst corner
     - -143.2 (ff_cold)
     - -158.5 (ff_hot)

The loop bench ran the whole transistor deck of 623 FinFETs with the repaired ring at tt. With
the bench of this tree (commit b499206) its presets missed the aimed start by up to 10 degrees
and the run drifted -0.24 degree over its last 20 cycles. With the whole-deck bench of the
``loop`` branch (commit 1273c28) it drifted -0.121 degree against the 0.1 allowed, as the slow
R1-C1 tail decayed from a 0.29 degree overshoot, and the closed loop's lock point rose by
0.35 mV during the run. From a +10 degree step it locked (drift -0.010 degree, 2.79 mW). By hand
calculation the line poles leave the centring loop about 26 degrees of phase margin at ff_hot,
which is not simulated yet.

Design issues
-------------

Each issue below was met while the ring and its bench were designed, and the fix is in the
files.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Issue
     - Cause
     - Fix
   * - The first ring tuned by 83 % across the window and its gain fell 2.6 times from
       0.20 to 0.50 V.
     - The ``vt``-controlled devices carried most of the current, and the frequency grows only
       as about the 0.6 power of the current.
     - A fixed share carries most of the mirror current, so the law stays nearly linear.
   * - Band 0 ran 4.6 times faster than band 31.
     - The bank unit was too large against the node load.
     - A smaller unit and a fixed FinFET load set the unit to about 3.2 % of the band-0 load.
   * - The first sized ring drew 0.4 mW at tt.
     - Too little current and capacitance for the jitter budget.
     - The stages were scaled 16 times and the bias generator 4 times.
   * - Alternate periods differ by about 1 %.
     - The divider loads the buffer on alternate edges.
     - The bench measures frequency over pairs of cycles.
   * - One ramp reads up to 0.7 % low or high.
     - The bias node settles with a time constant of about 0.25 ns.
     - The curve is the mean of the up and down ramps, checked against a held point.
   * - At ff_cold, every band run with 2.5 ps steps stopped with 'Timestep too small'.
     - Not found. Neither ``rshunt``, ``gmin`` nor ``chgtol`` cured it, and 2 ps steps did.
     - The bench runs 2 ps steps, and runs a band again at 1.6 ps if the solver gives up.
   * - With its fixed share on ``en``, the ring moved by about 7.5 GHz/V with the supply and
       10 GHz/V with ``en``, and temperature moved the band ends by about 8 %.
     - The fixed share was a FinFET whose gate was ``en``.
     - The fixed share is ``ibr`` from the bias block, and ``en`` only switches.
   * - With ``ibr`` in place, the ring ran at about half its frequency.
     - The NMOS-side diode kept its 64 fins while the mirror was scaled down 3.6 times, so the
       NMOS starvers got about a third of their current.
     - The NMOS-side diode has 18 fins.
   * - With a fixed ``ibr``, the first tuning pair (lvt NMOS and rvt PMOS) gave a gain that
       spread 3.3 times over corners in a DC sweep of the mirror current.
     - The pair's transconductance follows the transistor corner and the temperature, while
       ``ibr`` follows only ``rfac``.
     - A source-degenerated slvt device, whose gain is set mostly by a resistor of the
       filter's kind.
   * - A trim device of 2 or 4 lvt fins moved the band by only 3 % at ss_cold, less than the
       drift there.
     - At ss_cold the lvt threshold lies near the top of ``vtr``'s range.
     - The trim device is slvt with 16 fins.
   * - At ss_hot the tuning gain fell at the top of the window with 64 fins or more, and at
       ss_cold it rose steeply from the bottom with 32.
     - With many fins the source rises so close to the mirror node that the device leaves
       saturation at the top. With few fins the bottom of the window is in weak inversion.
     - 64 fins, a balance between the two corners. The gain spread at ss_cold stays above
       1.15.
   * - Kvco at 8 GHz spread 1.36 over corners with 48 tuning fins, 8 trim fins and 220 µA
       of ``ibr``.
     - The frequency follows the current as about its 0.6 power at ss and its 0.8 power at ff,
       so a tuning share that scales with ``ibr`` still leaves ff_cold's gain the highest.
     - A larger trim share, whose current follows the transistor corner, and 180 µA of
       ``ibr``. The spread fell to 1.33.
   * - At ss_hot the held check read 0.29 % below the ramp curve, and the bench stopped.
     - With a third of the first ring's mirror current, the bias node settles more slowly,
       and the held run was measured from 0.8 ns after ``en``, before it had settled.
     - Every run starts its ramp or hold 1.0 ns after ``en``, and a held run is measured from
       0.6 ns after that.
   * - At ff_hot a held run with ``vtr`` at 0.15 V gave too few edges, and the bench stopped.
     - The larger trim moves the ring down to about 5 GHz there, which leaves 8 rising edges in a
       1.6 ns window.
     - Held runs last 2.6 ns after the start and are measured over 2.0 ns.
   * - Two corner runs showed a 14 % step between bands 6 and 7.
     - The block file was edited while those runs went on, and every band's run builds its
       netlist from ``blocks/`` again.
     - The runs were repeated with the file unchanged. Never edit a block while its bench runs.
   * - ``.option temp=125`` in a deck left the run at the header's temperature.
     - The header's ``.temp`` line takes precedence over the option.
     - Drift runs put a ``.temp`` line after the header, and a pytest case checks that it
       takes effect.
   * - The bench took 12.3 to 13.1 CPU-minutes a corner, 11.5 of them in the 32 band sweeps.
     - Every run simulated the whole bias block, 60 FinFETs for a current that is settled
       before the run starts, and every band was swept up and down.
     - The bias block's ``ibr`` stage stands in for it, and only the bands that hold 6, 7 and
       8 GHz are swept both ways (see Results).
   * - Ramps of 2 ns and 2.5 ns, read as the mean of both ramps, were 0.21 % and 0.11 % low at
       0.50 V in bands 0 and 6 at tt.
     - Besides its 0.25 ns time constant the bias settles with a slow tail, which the turn of
       the ramp at 0.60 V leaves in the top of the window.
     - The ramps stay at 4 ns. A first-order lag fitted to 1.5 ns ramps left errors of 0.1 to
       0.4 %, and a second time constant did not help.
   * - With several bands in one run, band 0 read 0.15 % low 0.75 ns after a switch from
       band 31 and was still rising.
     - A bank element whose switch turns off keeps a floating channel that settles for
       nanoseconds. Elements that switch on settle within 0.2 ns.
     - Every band has its own run.
   * - Bands read from the up ramp alone gave a gain spread 1.8 % high at ss_hot and 1.4 % low
       at ff_cold in the bands that hold 6 and 7 GHz.
     - The up ramp bends while the bias settles after the start, by a different amount in each
       band, and a single ramp's fit is the noisier one.
     - The up ramps are fitted from 0.16 V, and the 6 and 7 GHz bands are swept both ways.
   * - At ff_cold the first bench with up ramps alone stopped, because the 8 GHz band's up-ramp
       fit fell below 0.11 V.
     - The same bend after the start.
     - Only the rising part of the fit is inverted, and it must begin below the window.
   * - 3 ps steps read 0.12 % low at tt, and 4 ps steps stopped with "Timestep too small".
     - The step error of the trapezoidal rule on the ring's edges.
     - The bench keeps 2 ps steps.
   * - Starting with ``en`` high in the operating point and one stage held low by an initial
       condition read every frequency 0.1 % high.
     - The floating channels of the bank start from another state.
     - Every run starts from ``en`` as before.
   * - At ff_hot the drift point at -40 °C and 0.735 V read 0.016 % above the run with the
       whole bias block, and 0.06 % below it when the stand-in's operating point came from the
       bias block alone.
     - The bias block's operating point there moves by 55 µV at ``ibd`` with the path the
       solver takes, and the stand-in freezes it.
     - The operating point comes from a one-step run of the whole ring deck, as the sweeps'
       own start does. The drift terms at ff_hot moved by 0.016 points, inside their 0.02.
