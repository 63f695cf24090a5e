Ring oscillator
===============

The ring is three current-starved inverters in a loop. Each stage output carries a fixed
FinFET load and a 5-bit binary bank of switched FinFET capacitors, and one inverter buffers
the third stage onto ``ck``. The starving current is set at one mirror node, ``ibr``, and is
copied into a PMOS starver above and an NMOS starver below every stage. Three currents meet at
that node: the fixed share ``ibr``, which the bias block sinks, a tuning share controlled by
``vt``, and a centring share controlled by ``vtr``. In the schematic ring bench at tt the ring covers 4.57 to 10.06 GHz
over the 32 bands, band 6 holds 8 GHz at ``vt`` = 0.308 V with a gain of 2.14 GHz/V, and the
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
The bench sweeps each band from 0.10 to 0.60 V with a 4 ns ramp up and a 4 ns ramp back down,
with ``ck`` loaded by the TSPC divider, 1 fF for the output buffer and 2 fF for the retimer,
``vtr`` at ``vdd``/2, and ``ibr`` from the bias block, which runs from the start on its own
supply so that its filtered gate is settled in the operating point. It measures the frequency over pairs of cycles, because the divider load makes
alternate periods differ by about 1 %. Each band's curve is the mean of a fit to the up ramp
and a fit to the down ramp, which cancels the lag of the bias node, and a run held at the
8 GHz point of the chosen band checks the mean within 0.2 %. The curves are written to
``ring_curves.csv`` in the run folder.

The gain spread at the lock points is taken between the tuning voltages where the band
reaches 20 % and 80 % of its span between ``vlo`` and ``vhi`` (2/7 and 5/7 of ``vdd``), which
is where the reach check lets the loop lock. For each of 6, 7 and 8 GHz the band is the one
whose point lies nearest the window's centre.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest frequency (GHz)
     - 4.52
     - 4.37
     - 4.96
     - 4.61
     - 4.21
   * - Highest frequency (GHz)
     - 9.97
     - 9.15
     - 10.60
     - 10.64
     - 9.43
   * - Smallest overlap (%)
     - 58.8
     - 52.7
     - 63.9
     - 58.2
     - 47.8
   * - 8 GHz band
     - 6
     - 4
     - 9
     - 8
     - 4
   * - vt at 8 GHz (V)
     - 0.345
     - 0.395
     - 0.366
     - 0.377
     - 0.337
   * - Kvco at 8 GHz (GHz/V)
     - 2.20
     - 1.71
     - 2.46
     - 2.35
     - 1.75
   * - Kvco spread in window
     - 1.30
     - 1.54
     - 1.62
     - 1.44
     - 1.16
   * - Kvco spread at the lock points, 8 GHz band
     - 1.113
     - 1.059
     - 1.195
     - 1.098
     - 1.080
   * - Same, 7 GHz band
     - 1.117
     - 1.058
     - 1.194
     - 1.113
     - 1.069
   * - Same, 6 GHz band
     - 1.112
     - 1.058
     - 1.193
     - 1.094
     - 1.064
   * - Temperature drift (%)
     - 5.66
     - 5.01
     - 0.59
     - 5.30
     - 6.74
   * - Supply drift (%)
     - 2.69
     - 1.26
     - 0.62
     - 3.90
     - 4.79
   * - Box drift (%)
     - 8.14
     - 7.00
     - 2.18
     - 8.25
     - 11.52
   * - Kvdd over Kvco
     - -1.40
     - -0.84
     - -0.29
     - -1.90
     - -3.12
   * - Band span (%)
     - 7.71
     - 6.11
     - 8.17
     - 8.19
     - 6.41
   * - Trim range (%)
     - 56.3
     - 36.1
     - 36.0
     - 71.6
     - 72.2
   * - Tracking margin (%)
     - 44.8
     - 26.4
     - 30.1
     - 59.7
     - 57.9
   * - Power at 8 GHz (mW)
     - 2.07
     - 1.56
     - 1.66
     - 2.98
     - 2.89
   * - One-ramp lag (%)
     - 0.73
     - 0.74
     - 0.72
     - 0.67
     - 0.66
   * - Mean against held point (%)
     - 0.03
     - 0.01
     - 0.05
     - 0.05
     - -0.01
   * - CPU-minutes
     - 10.97
     - 9.79
     - 10.66
     - 10.90
     - 9.84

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

CPU-minutes include every ngspice run and were measured while other runs shared the machine.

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
