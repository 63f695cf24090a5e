Ring oscillator
===============

The ring is three current-starved inverters in a loop. Each stage output carries a fixed
FinFET load and a 5-bit binary bank of switched FinFET capacitors, and one inverter buffers
the third stage onto ``ck``. Each stage is starved by two kinds of device. Its starvers copy
the fixed share of the current from a mirror node through two gate lines that are filtered for
noise, and its tuning controls copy the ``vt`` share through mirrors of low gain with no filter.
The mirror node takes the fixed share ``ibr``, which the bias block sinks, and a centring share
controlled by ``vtr``. In the schematic ring bench at tt the ring covers 4.48 to 9.97 GHz over
the 32 bands, band 6 holds 8 GHz at ``vt`` = 0.355 V with a gain of 2.25 GHz/V, and the ring
draws 2.24 mW there.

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
   * - ``hold``
     - in
     - High shorts the line filters' resistors, so the lines follow the mirror node quickly.
       The logic sets it for the band search and every relock.
   * - ``ibr``
     - in
     - Mirror node. The bias block sinks the fixed share from it, 180 µA/``rfac`` nominal.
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
inverse to ``rfac``. It flows into an slvt mirror diode of 80 fins together with the centring
share, an slvt NMOS of 16 fins with its gate on ``vtr``. The diode's gate drives the PMOS
starvers through the PMOS line filter, ``Rpl`` and ``Cpl``, whose capacitor returns to
``vdd``. The filtered PMOS line also drives a 20-fin copy into an 18-fin NMOS diode, which
drives the NMOS starvers through the NMOS line filter, ``Rnl`` and ``Cnl``. Each starver
carries 12 times its diode's current on the PMOS side and 35.6 times on the NMOS side, and the
filters keep those mirrors' noise, and the bias block's, out of the stages.

The tuning path has no filter. ``vt`` drives an slvt NMOS of 384 fins with 1.17 kΩ (scaled by
``rfac``) in its source, whose drain current flows into a 120-fin PMOS diode. Each stage holds
a PMOS control of 200 fins beside its PMOS starver, on that diode's gate, and an NMOS control of
125 fins beside its NMOS starver, on a 75-fin NMOS diode fed by an 89-fin PMOS copy. Both
mirrors have a current gain of 5/3, so the path's own noise stays near that of the devices it
feeds, and the loop's control path keeps its speed. The resistor sets most of the
transconductance, so the tuning gain scales with 1/``rfac`` as ``ibr`` does.

The centring share follows the transistor corner, which narrows the spread of Kvco over
corners. It must still move the 8 GHz band by more than the box drift at ss_cold, where its
gate sees only 0.15 to 0.515 V. Its gain over ``vtr`` is therefore strongly nonlinear, which
changes only the speed of the centring loop. The share passes both line filters, so their
poles sit inside the centring loop (see Line filters).

While ``hold`` is set or ``en`` is low, an slvt switch of 48 fins shorts each line resistor.
The NMOS line then settles on its diode's 1/gm with a time constant of about 300 ns at tt, where
it needs about 6 µs with the resistor in, so the band search and every relock count a settled
ring. The bypassed and filtered lines sit within 0.11 mV of each other at ss_hot (operating
points of the ring deck by hand, schematic, commit 121d946), so the ring keeps its rate when ``hold`` is released.

When ``en`` is low, PMOS clamps pull the mirror node and the tuning diode to ``vdd``, NMOS
clamps, driven through a small inverter, pull both NMOS diodes to ``vss``, and the switches
under the tuning and centring devices open. No stage conducts, and a small PMOS parks the third
stage output high so that the buffer draws no current. The ring restarts from this state when
``en`` rises. The bias block must stop sinking ``ibr`` while ``en`` is low, because the clamp
holds the node at ``vdd``. The line capacitors start from the rails after each enable, so a
testbench that starts from ``en`` presets them (see Results).

A bank element is an NMOS capacitor with its gate on the stage output and its channel returned
to ``vss`` through a band switch. With the switch off, the channel floats and the element adds
only about a sixth of its on-state load. Because the bank is made of FinFETs, it follows the
transistor corner and not ``cfac``. The only ideal capacitors of the ring besides the wire
loads are the two line capacitors.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Device
     - Size
     - Reason
   * - Tuning device (``Nvn``, ``Rvn``)
     - slvt, 384 fins, 40 nm, 1.17 kΩ
     - Six times the first tuning share at the same density and drop, so the resistor still
       sets most of the gain
   * - Tuning diodes (``Nvd``, ``Nvm``, ``Nvnd``)
     - slvt PMOS 120 and 89 fins, lvt NMOS 75 fins, 40 nm
     - About the density of the fixed-share diodes. The NMOS controls get 0.74 of the PMOS
       controls' current, as the starvers do.
   * - Tuning controls (``Npct``, ``Nnct``)
     - slvt PMOS 200 fins, lvt NMOS 125 fins, 40 nm
     - 5/3 of their diodes, which gives the Kvco of the first ring
   * - Centring share (``Nvtr``)
     - slvt, 16 fins, 40 nm
     - Over 10 % of trim range at ss_cold, and a share that narrows the spread of Kvco over
       corners
   * - Enable switches (``Nvsw``, ``Ntsw``)
     - lvt, 96 and 16 fins, 20 nm
     - Little drop in series with the shares
   * - Fixed-share diode (``Ndio``)
     - slvt, 80 fins, 40 nm
     - A low diode drop keeps the mirror node high, so the centring device stays saturated
   * - Mirror copy (``Nmir``, ``Nndio``)
     - slvt PMOS 20 fins, lvt NMOS 18 fins, 40 nm
     - NMOS starver gate at the same current density as the PMOS side
   * - Line filters (``Rpl``, ``Cpl``, ``Rnl``, ``Cnl``)
     - 20 kΩ and 150 pF, 20 kΩ and 300 pF
     - Noise under a tenth of the stages' jitter variance at every corner (see Line filters)
   * - Line bypass (``Npsw``, ``Nnsw``)
     - slvt, 48 fins each, 20 nm
     - A few hundred ohms, small beside the diodes' 1/gm
   * - Stage starvers (``Npst``, ``Nnst``)
     - slvt PMOS 960 fins, lvt NMOS 640 fins, 40 nm
     - 12 times the fixed-share diode. The longer channel lowers flicker noise.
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

The ring holds 84 FinFET instances, 450 pF of ideal capacitance in its two line capacitors, and
three resistors. The first ring held 59 FinFET instances, one resistor and no ideal capacitor
besides its wire loads.

Line filters
------------

A mirror of current gain M adds M times a starver's own relative noise, and a gate line carries
it to all three stages at once. Each line filter is therefore sized by what it adds to the
integrated jitter through the loop's error transfer, and not by its corner. The rule is that
the filtered noise of the line's resistor and that of everything behind it (the diodes, the
mirror copy, the centring device and the bias block's share) add, together, under a tenth of
the jitter variance of the ring's own stages at every corner.

Above the loop's zero, the resistor's share falls as 1/(R·C²), because its noise is
4kT/(R(2πfC)²) above the corner, and the diode's share falls as 1/(R·C)². So the capacitor is
the lever. A larger resistor would also cut both shares, but it lengthens the line's time
constant, which sits inside the centring loop. Each line therefore has a capacitor of a few
hundred pF and a resistor of 20 kΩ.

How the shares were calculated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calculation is a hand calculation on figures of the schematic, and not a bench. At each
corner the ring is held at the corner's 8 GHz point with the whole bias block.

1. Held runs with a 5 mV source in series with each line at the stages give the frequency's
   sensitivity to that line.
2. A ``.noise`` run of the same deck, with ``en`` high and the ring at its operating point,
   gives the ring's frequency noise S_f from the lines as the sum of each line's noise voltage
   times its sensitivity. A second run with ``noisy=0`` on the two line resistors splits the
   resistors' part from the rest, and a third with a noiseless current in place of the bias
   block gives the bias block's part.
3. S_f/f² is the phase noise in the free ring. It is weighted by \|1 - H\|² of a type-II loop
   with its zero at an eighth of its crossover and its third pole at eight times it, scaled to
   8.6 MHz of closed-loop bandwidth, the slowest that the loop may have, and integrated from
   10 kHz to 100 MHz.
4. The reference is the ring's own stages at a FoM of -156 dB at the corner's power, as a
   1/f² line through the same weighting.

The flicker in these figures rests on BSIM-CMG's default coefficients. At 19 MHz of bandwidth
every line share is about five times smaller.

.. list-table:: Frequency sensitivity to each line, held runs (GHz/V)
   :header-rows: 1

   * - Line
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - PMOS line ``pb``
     - -15.8
     - -12.8
     - -15.7
     - -19.2
     - -17.0
   * - NMOS line ``nbf``
     - 62.1
     - 42.4
     - 58.2
     - 79.6
     - 54.2
   * - Tuning PMOS diode ``ivt``
     - -2.11
     - -1.82
     - -2.44
     - -1.78
     - -2.24
   * - Tuning NMOS diode ``nvd``
     - 7.96
     - 5.41
     - 8.69
     - 7.58
     - 6.98

.. list-table:: Shares of the stages' jitter variance at 8.6 MHz
   :header-rows: 1

   * - Share
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Both lines
     - 0.0174
     - 0.0062
     - 0.0112
     - 0.0529
     - 0.0341
   * - Line resistors
     - 0.0118
     - 0.0034
     - 0.0058
     - 0.0398
     - 0.0248
   * - Diodes, mirror copy, centring device and bias
     - 0.0056
     - 0.0028
     - 0.0054
     - 0.0131
     - 0.0093
   * - Of that, the bias block
     - 0.0045
     - 0.0025
     - 0.0044
     - 0.0097
     - 0.0078
   * - PMOS line alone
     - 0.0057
     - 0.0030
     - 0.0043
     - 0.0134
     - 0.0137
   * - Tuning path (unfiltered)
     - 0.0611
     - 0.0463
     - 0.0420
     - 0.0534
     - 0.0911
   * - Stages at -156 dB (ps)
     - 1.203
     - 1.391
     - 1.330
     - 1.031
     - 1.009
   * - Ring power in the held run (mW)
     - 2.24
     - 1.68
     - 1.84
     - 3.05
     - 3.19

At tt the stages give 1.20 ps through an 8.6 MHz loop. The two lines add 0.017 of that
variance, 0.012 from the resistors and 0.006 from the diodes, the mirror copy and the bias.
The worst corner is ff_cold, where the stages give 1.03 ps at 3.05 mW and the lines add
0.053 (0.040 from the resistors). ff_cold has the smallest resistors and capacitors
(``rfac`` and ``cfac`` at 0.8) and the largest sensitivities. The NMOS line sets most of every
share, because the frequency is about four times as sensitive to it as to the PMOS line.

The tuning path is not filtered, and it adds 0.042 to 0.091 of the stages'
variance. Before the repair, the same calculation on the ring and bias block of commit e650b1b
gives 43.3 times the stages' variance at tt and 108.4 at ff_cold from the unfiltered lines
and the bias block's 500 kΩ filter, which is about 8.2 ps at tt.

A first sizing of 50 pF on each line and 20 kΩ gave 0.42 at tt, and 80 and 100 pF gave 0.20 at
ff_cold, so the capacitors were raised until ff_cold met the rule with a margin of two.

Time constants
~~~~~~~~~~~~~~

.. list-table:: Line time constants R·C (µs)
   :header-rows: 1

   * - Line
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - PMOS line, 20 kΩ and 150 pF
     - 3.00
     - 4.32
     - 2.88
     - 1.92
     - 2.88
   * - NMOS line, 20 kΩ and 300 pF
     - 6.00
     - 8.64
     - 5.76
     - 3.84
     - 5.76

The diodes add their own 1/gm of 0.3 to 1 kΩ to each resistor, so the lines' real time
constants are 2 to 5 % longer. The logic bench's plant carries these figures.

With the resistors shorted, a line settles on its diode's 1/gm. A run of band 31 with
``hold`` high from the rise of ``en`` and released at 500 ns, with the bias block's stand-in
(a hand run of commit f6b8954, not a bench, schematic), gives these settling times after ``en``.

.. list-table:: Settling with hold set
   :header-rows: 1

   * - Line and corner
     - Within 5 mV
     - Within 1 mV
     - Within 0.2 mV
     - Step at the release
   * - PMOS line, tt
     - 193 ns
     - 318 ns
     - 423 ns
     - 0.01 mV
   * - NMOS line, tt
     - 301 ns
     - 422 ns
     - 481 ns
     - 0.04 mV
   * - PMOS line, ss_cold
     - 215 ns
     - 374 ns
     - 467 ns
     - 0.03 mV
   * - NMOS line, ss_cold
     - 334 ns
     - 455 ns
     - 492 ns
     - 0.06 mV

The logic waits 1280 reference cycles (5.12 µs) after ``en`` and 64 more before the first count.
Without the bypass copy the NMOS line charges from ``vss`` on its mirror's current, and a run of
the lines alone with ``hold`` set and the stage nodes held at ``vdd``/2 (schematic, commit
121d946) came within 0.11 mV of its level 5 µs after ``en`` at ss_hot, the slowest corner, and
within 0.2 mV by 3 µs at tt, ff_cold and ff_hot. These runs use the ring bench's stand-in for
the bias block, which is settled from the start, so they leave out the block's own start-up of
about 0.3 ns. At ss_cold the stand-in stopped the solver at a 20 ps rise of ``en``, so that
corner ran with a 5 ps rise and settled within 0.01 mV by 5 µs.

The centring share passes both lines, so their poles sit inside the centring loop. With that
loop's time constant of 6.7 µs at ff_hot, the two poles of 2.9 and 5.8 µs take about 64° of its
phase margin by calculation. The centring loop meets its aim of 100 times the main loop's
slowest time constant only with a slower centring path, which would leave it at least 55°.
The model bench measures the margin. An AC run of the ring's operating point gives the ring's
rate against ``vtr`` through both lines, and the bench closes ``track``'s integrator around it
at each lock point it models, taking the main loop as closed at those frequencies
(``track_crossover_khz`` and ``track_phase_margin_deg``). At ff_hot it read 45.8° at 19.3 kHz,
with the ring's ``vtr`` gain at 100 Hz within 1 % of the sweep's (``python3 -m kasro.bench model
--corner ff_hot`` on commit ecc4def, model with schematic inputs).

Results
-------

The figures below come from the schematic, in ``python3 -m kasro.bench ring --corner CORNER``.
Every run loads ``ck`` with the TSPC divider, 1 fF for the output buffer and 2 fF for the
retimer, holds ``vtr`` at ``vdd``/2, keeps ``hold`` low, and takes ``ibr`` from the bias block's
output stage. The bench measures the frequency over pairs of cycles, because the divider load
makes alternate periods differ by about 1 %.

The bias block runs from the start on its own supply, so its output is settled in the
operating point. The bench therefore keeps only the block's ``ibr`` stage (the output device,
its diode and the mirror copy that feeds it) and holds the nodes at the stage's edge with DC
sources at their operating point, which a one-step run of the whole ring deck gives at each
temperature and supply. The rest of the block cost as much time a step as the ring. With the
stand-in and every band swept both ways, no figure moved by more than 0.02 % at tt and ff_cold
(commit 80654ba, before the repair).

Every run starts from the rise of ``en``, with the two line capacitors preset by ``.ic`` to the
levels that a one-step run of the same deck with ``en`` high from the start gives, for each
``vtr``, temperature and supply. Without the preset the lines would start from the clamps'
rails and take microseconds to settle. While ``en`` rises over 20 ps the bypass switches are
still on, which moves the lines by about 0.1 mV by hand estimate, or about 0.03 % of the
frequency.

Each band is run on its own, because switching bank bits off inside a run leaves their floating
channels settling for nanoseconds. The bands that hold 6, 7 and 8 GHz are swept from 0.10 to
0.60 V with a 4 ns ramp up and a 4 ns ramp back down, and their curve is the mean of a fit to
each ramp, which cancels the lag of the mirror nodes. Every other band runs the same up ramp
alone, stopped at 0.54 V. Its fit from 0.16 V up is shifted by the up ramp's lag, the distance
by which the swept bands' up ramp reaches each frequency late (5.0 to 7.2 mV at the window's
centre, where it was 22 to 31 mV before the repair), interpolated by band code between the swept bands. The up ramps of the even bands and
band 31 run first, and each odd band stands in as the geometric mean of its neighbours until
the bands to sweep are chosen, so an odd band swept both ways needs no up ramp of its own. That
first choice allows a lag of 27 mV, which is now about four times the lag, and the choice is made again once the lag is measured and
every up ramp has run, so a band that only then turns out to hold a target is swept as well. A run held at the 8 GHz point of
the chosen band checks the swept curve within 0.2 %. The curves of all 32 bands are written to
``ring_curves.csv`` in the run folder. Above about 0.52 V the curve of a band run on its up ramp
alone is extrapolated, which only the behavioural fit reads.

The gain spread at the lock points is taken between the tuning voltages where the band
reaches 20 % and 80 % of its span between ``vlo`` and ``vhi`` (2/7 and 5/7 of ``vdd``), which
is where the reach check lets the loop lock. For each of 6, 7 and 8 GHz the band is the one
whose point lies nearest the window's centre.


Each cell gives the figure before the repair, from this note's last tree (the tt run of commit
22b7f85 and the other corners of commit 205cb40), and then with the repaired ring and bias
block at commit f6b8954, all from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest frequency (GHz)
     - 4.5208 / 4.4767
     - 4.3720 / 4.4324
     - 4.9559 / 4.8643
     - 4.6129 / 4.5533
     - 4.2126 / 4.2748
   * - Highest frequency (GHz)
     - 9.9680 / 9.9666
     - 9.1506 / 9.3813
     - 10.5992 / 10.5920
     - 10.6475 / 10.5750
     - 9.4294 / 9.5954
   * - Smallest overlap (%)
     - 58.83 / 61.05
     - 52.68 / 58.34
     - 64.02 / 68.61
     - 58.45 / 58.81
     - 47.64 / 48.08
   * - 8 GHz band
     - 6 / 6
     - 4 / 4
     - 9 / 9
     - 8 / 7
     - 4 / 5
   * - vt at 8 GHz (V)
     - 0.3453 / 0.3554
     - 0.3951 / 0.3066
     - 0.3656 / 0.3837
     - 0.3773 / 0.2994
     - 0.3367 / 0.3935
   * - Kvco at 8 GHz (GHz/V)
     - 2.1981 / 2.2514
     - 1.7079 / 1.9963
     - 2.4638 / 2.6285
     - 2.3453 / 2.3361
     - 1.7506 / 1.7309
   * - Kvco spread in window
     - 1.2998 / 1.1716
     - 1.5389 / 1.3248
     - 1.6242 / 1.4352
     - 1.4411 / 1.2513
     - 1.1607 / 1.0852
   * - Kvco spread at the lock points, 8 GHz band
     - 1.1133 / 1.0472
     - 1.0589 / 1.0632
     - 1.1946 / 1.0975
     - 1.0984 / 1.0733
     - 1.0797 / 1.0316
   * - Same, 7 GHz band
     - 1.1174 / 1.0455
     - 1.0578 / 1.0604
     - 1.1939 / 1.0956
     - 1.1139 / 1.0687
     - 1.0692 / 1.0316
   * - Same, 6 GHz band
     - 1.1121 / 1.0464
     - 1.0583 / 1.0596
     - 1.1926 / 1.0968
     - 1.0936 / 1.0592
     - 1.0639 / 1.0294
   * - Temperature drift (%)
     - 5.6587 / 8.3541
     - 5.0114 / 8.4196
     - 0.5940 / 3.3785
     - 5.2963 / 8.1216
     - 6.7234 / 8.7502
   * - Supply drift (%)
     - 2.6857 / 2.7684
     - 1.2556 / 1.7194
     - 0.6211 / 0.7675
     - 3.9030 / 3.7438
     - 4.7851 / 4.9177
   * - Box drift (%)
     - 8.1405 / 10.8646
     - 6.9998 / 10.2730
     - 2.1796 / 4.7808
     - 8.2521 / 11.5670
     - 11.5085 / 13.6679
   * - Kvdd over Kvco
     - -1.3964 / -1.4053
     - -0.8401 / -0.9843
     - -0.2881 / -0.3337
     - -1.9019 / -1.8316
     - -3.1239 / -3.2470
   * - Band span (%)
     - 7.7087 / 8.0863
     - 6.1123 / 7.0771
     - 8.1679 / 9.2789
     - 8.1849 / 8.3940
     - 6.4087 / 6.3697
   * - Trim range (%)
     - 56.3084 / 56.9130
     - 36.1266 / 37.7563
     - 35.9918 / 37.0333
     - 71.6052 / 74.4677
     - 72.2092 / 69.9236
   * - Tracking margin (%)
     - 44.7562 / 42.4968
     - 26.4391 / 24.3620
     - 30.1300 / 28.1545
     - 59.7250 / 59.2145
     - 57.9028 / 53.4793
   * - Power at 8 GHz (mW)
     - 2.0727 / 2.2423
     - 1.5594 / 1.6777
     - 1.6646 / 1.8365
     - 2.9821 / 3.0545
     - 2.8852 / 3.1874
   * - One-ramp lag (%)
     - 0.7263 / 0.2969
     - 0.7233 / 0.2588
     - 0.7189 / 0.4751
     - 0.6615 / 0.3388
     - 0.6492 / 0.1923
   * - Mean against held point (%)
     - 0.0349 / 0.0489
     - 0.0066 / -0.0107
     - 0.0463 / 0.1115
     - 0.0478 / 0.0213
     - -0.0115 / 0.0050
   * - CPU-minutes
     - 4.35 / 3.26
     - 4.56 / 3.28
     - 4.74 / 2.44
     - 4.49 / 3.30
     - 4.24 / 3.00


The bypass copy of the NMOS mirror was then taken out (see Design issues), which moved the
NMOS line in the filtered state, where the sweeps run, by up to 2.4 mV at ss_hot. The ring bench,
``python3 -m kasro.bench ring --corner C`` on commit 121d946 (schematic), gives these figures
with the ring as it is in the tree. The 8 GHz point at ss_hot moved from 0.3066 to 0.3588 V and
at ff_hot from 0.3935 V in band 5 to 0.3305 V in band 4.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Lowest frequency (GHz)
     - 4.4732
     - 4.3652
     - 4.8638
     - 4.5521
     - 4.1978
   * - Highest frequency (GHz)
     - 9.9604
     - 9.2720
     - 10.5916
     - 10.5729
     - 9.4550
   * - Smallest overlap (%)
     - 61.08
     - 59.25
     - 68.62
     - 58.80
     - 48.98
   * - 8 GHz band
     - 6
     - 4
     - 9
     - 7
     - 4
   * - vt at 8 GHz (V)
     - 0.3579
     - 0.3588
     - 0.3840
     - 0.3002
     - 0.3305
   * - Kvco at 8 GHz (GHz/V)
     - 2.2518
     - 2.0052
     - 2.6280
     - 2.3368
     - 1.7946
   * - Kvco spread in window
     - 1.1718
     - 1.3241
     - 1.4361
     - 1.2509
     - 1.0855
   * - Kvco spread at the lock points, 8 GHz band
     - 1.0471
     - 1.0634
     - 1.0977
     - 1.0730
     - 1.0319
   * - Box drift (%)
     - 9.5555
     - 8.7390
     - 3.7822
     - 10.2859
     - 12.3827
   * - Kvdd over Kvco
     - -1.4077
     - -0.9916
     - -0.3352
     - -1.8342
     - -3.1967
   * - Trim range (%)
     - 56.9250
     - 38.0871
     - 37.0342
     - 74.4635
     - 73.3342
   * - Tracking margin (%)
     - 43.8167
     - 26.1953
     - 29.1541
     - 60.4909
     - 58.0774
   * - Power at 8 GHz (mW)
     - 2.2444
     - 1.7111
     - 1.8367
     - 3.0548
     - 3.0772
   * - CPU-minutes
     - 3.27
     - 2.83
     - 2.88
     - 3.04
     - 2.72

The range rows hold at every corner with more than 5 % margin. The lowest frequency is at most
4.86 GHz (at ss_cold) against 6.0, the highest at least 9.27 GHz (at ss_hot) against 8.0, and
adjacent bands overlap by at least 49.0 % of the narrower span (at ff_hot), on commit 121d946.
The tracking margin is at least 26.2 % (at ss_hot). On commit f6b8954 it was 24.4 %, 2.1 points
less than before the repair, because the box drift rose by 2.2 to 3.3 points at every corner,
mostly in its temperature term.

The gain spread at the lock points is now 1.03 to 1.10 at every corner, within the 1.15 aimed
at, where ss_cold read 1.19 before the repair. Kvco at 8 GHz runs from 1.73 GHz/V (ff_hot) to
2.63 GHz/V (ss_cold), a spread of 1.52 over corners against the 1.32 aimed at, up from 1.44.
ss_hot's Kvco rose from 1.71 to 2.00 GHz/V, and the model bench's ``loop_gain_ratio`` there
rose from 0.715 to 0.807, inside 0.75 to 1.33 (see below).

The ring draws 2.24 mW at 8 GHz at tt, 0.17 mW more than before the repair, and 1.68 to
3.19 mW over the corners, against 5 mW.

CPU-minutes include every ngspice run and were measured while runs on every other core shared the
machine.

The plain testbench ``python3 -m kasro.bench tb_ring --corner tt`` steps band 6 through 0.30,
0.35 and 0.40 V and prints 7.99 GHz, 2.27 GHz/V and 2.24 mW at 0.35 V with ``ibr`` from the
bias block (commit f6b8954, schematic), against 8.01 GHz, 2.25 GHz/V and 2.07 mW before the
repair. It starts with ``en`` high and the third stage held high by ``.ic``, so its lines start
settled.
``doc/plots/ring_tuning_tt.png`` shows the 32 bands of the tt run in the CI run of commit 76906d6, written by ``python3 -m kasro.plots``.

Loop figures
~~~~~~~~~~~~

The model bench, ``python3 -m kasro.bench model --corner CORNER`` (tt and ss_hot at commit
f6b8954, the other corners at commit 2291b97, whose blocks are the same)
with schematic inputs, gives these figures with the repaired ring. The filter was not placed
again, because Kvco at tt moved by only 2.4 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``loop_gain_ratio``
     - 1.0037 / 1.0230
     - 0.7151 / 0.8073
     - 0.8933 / 1.0041
     - 1.1442 / 1.1380
     - 0.9391 / 0.9132
   * - ``bw_min_mhz``
     - 12.691 / 13.939
     - 8.703 / 10.088
     - 10.576 / 12.156
     - 13.983 / 15.027
     - 11.931 / 12.267
   * - ``bw_max_mhz``
     - 14.788 / 14.924
     - 10.063 / 11.627
     - 13.072 / 14.635
     - 16.889 / 16.179
     - 13.436 / 13.139
   * - ``peaking_db``
     - 1.008 / 0.964
     - 0.955 / 0.885
     - 1.131 / 1.050
     - 1.310 / 1.266
     - 1.080 / 1.065
   * - Kvco spread over the lock points
     - 1.1091 / 1.0469
     - 1.0998 / 1.0950
     - 1.1527 / 1.1335
     - 1.1242 / 1.0559
     - 1.0888 / 1.0285
   * - CPU-minutes
     - 3.10 / 2.04
     - 3.26 / 2.19
     - 2.74 / 2.03
     - 3.31 / 1.93
     - 3.26 / 2.26

Each cell gives the figure before the repair, from the model's note, and then with the
repaired ring. Every bandwidth and peaking row and ``loop_gain_ratio`` hold at every corner,
and ss_hot, which missed ``loop_gain_ratio`` before, now reads 0.807.

Closed loop at tt
~~~~~~~~~~~~~~~~~

The loop bench, ``python3 -m kasro.bench loop --corner tt``, ran the whole transistor deck of
623 FinFETs with the repaired ring at commit b499206 (schematic, 26.5 CPU-minutes). It did not
lock, and ``sch_locked`` and ``locked`` read 0. The lock point lies at 0.355 V, above the window's
centre, so the step was -10°. The three preset runs put the error at the release at -68.7,
-15.5 and +0.2°, the last two aiming at -10°, and the settling run started at -19.5°. From that
start the error overshot to +0.58° and drifted by -0.24° over the last 20 cycles, against the
0.1° allowed. The other three parts of the settled test passed. The ring made 32 cycles in each
reference cycle, the final error was 0.49°, and ``vt`` stayed between 0.325 and 0.353 V.
``step_error_pct`` read 11.5 against 20, and the loop drew 2.79 mW against 2.58 mW before the
repair (row limit 20 mW).

The same bench with the step at +10°, ``python3 -m kasro.bench loop --corner tt --step 10`` at
commit a715ec6, whose blocks are those of b499206, locked (``sch_locked`` and ``locked`` 1,
27.5 CPU-minutes). Its presets landed within 2.3° of the aim, the run started at +9.45°, settled
54 ns after the release and ended at -0.11° with a drift of -0.010°. ``step_error_pct`` read
6.9, and the loop drew 2.79 mW. So the repaired ring locks in the whole transistor loop, and the
default run's miss comes from its start. Why the presets of the -10° run did not converge was
not found, and the row stays open at tt.

Jitter estimate before and after the repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The jitter estimate of the model bench, ``python3 -m kasro.bench model --corner CORNER`` with
schematic inputs, measured both rings. Each cell gives the figure on the first ring and then on
the repaired ring. On the first ring tt and ss_hot ran at commit fd77dce and the other corners
at commit f0f67f3. On the repaired ring tt and ff_hot ran at commit 90b4d19, ss_hot and
ss_cold at commit 6c8a5e3 and ff_cold at commit 78ec497. These commits differ only in how the
estimate reads the line gains and labels its shares. The flicker in every figure rests on
BSIM-CMG's default coefficients.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - L(1 MHz) (dBc/Hz)
     - -56.5 / -84.7
     - -60.5 / -84.2
     - -57.6 / -85.7
     - -53.7 / -84.7
     - -56.3 / -84.1
   * - L(10 MHz) (dBc/Hz)
     - -90.8 / -106.0
     - -92.2 / -104.8
     - -92.2 / -107.1
     - -89.9 / -107.6
     - -90.5 / -105.5
   * - ``ring_fom_db``, FoM at 10 MHz (limit -156)
     - -145.7 / -160.5
     - -148.4 / -160.6
     - -148.1 / -162.5
     - -143.2 / -160.8
     - -143.9 / -158.5
   * - ``jitter_est_ps`` (limit 4.0)
     - 7.42 / 1.26
     - 7.70 / 1.50
     - 7.21 / 1.16
     - 7.47 / 1.15
     - 7.82 / 1.35

The first ring missed both rows at every corner, and the repaired ring meets both at every
corner. Its worst corner is ss_hot, where the loop is slowest. The shares below are in ps rms at
the output, added as a root sum of squares, at tt and at each ring's worst corner.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - Worst corner (ff_hot / ss_hot)
   * - ``bias``'s 500 kΩ on ``ibr``'s gate
     - 6.23 / none
     - 6.54 / none
   * - Lines, mirror devices, line filters and the bias block
     - 3.83 / 0.11
     - 4.07 / 0.13
   * - ``vt``'s path into the stages
     - 0.27 / 0.30
     - 0.28 / 0.35
   * - Stage devices
     - 0.67 / 0.67
     - 0.73 / 0.92
   * - Detector, TIA and their bias
     - 0.54 / 0.58
     - 0.65 / 0.71
   * - Filter R1 and R3
     - 0.30 / 0.33
     - 0.32 / 0.38
   * - Budget lines, not simulated
     - 0.78 / 0.78
     - 0.78 / 0.78
   * - Total
     - 7.42 / 1.26
     - 7.82 / 1.50

Against the stage devices' own share, the lines and the bias block now add 0.027 of the
variance at tt and 0.020 at ss_hot, under the tenth that the filters were sized for. The
estimate's stage devices give a FoM of -159 to -164 dB, better than the -156 dB that the hand
calculation of Line filters assumed, so the two agree. The unfiltered tuning path adds about a
fifth of the stage devices' variance at tt and 0.14 at ss_hot, which is the largest share that
the repair left in the ring.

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

The box drift runs from 4.8 % at ss_cold to 13.7 % at ff_hot (2.2 % and 11.5 % before the
repair). The temperature term is largest
at the ff corners, because the tuning and centring shares are referred to ground and carry more
current when hot, and they are largest at ff. The supply gain is negative at every corner
(Kvdd/Kvco from -0.33 at ss_cold to -3.2 at ff_hot), because with a fixed current a higher
supply means a larger swing to charge. The trim still leaves a margin of at least 24.4 % (at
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

Before the repair the ring set its noise by its bias. Its starvers took their gates from diode
mirrors of current gain 12 (PMOS line) and 35 (NMOS line) with no filter, and ``bias`` filtered
``ibr``'s gate with 500 kΩ and 1 pF. The jitter estimate of the model bench (model estimate
with schematic inputs, commits fd77dce and f0f67f3) gives 7.2 to 7.8 ps and a FoM of -143.2 to
-148.4 dB at the five corners, of which the 500 kΩ resistor alone is 6.2 to 6.5 ps and the
mirror lines 3.4 to 3.5 ps, while the stage devices alone would reach -159.9 to -164.1 dB.

The repair (commit 7bec251, and commit 121d946, which took out the bypass copy) made these
changes:

* The PMOS line is filtered by 20 kΩ and 150 pF returned to ``vdd``, and the NMOS line by
  20 kΩ and 300 pF. Each filter is sized by its share of the integrated jitter through the
  loop's error transfer, and together they add at most 0.053 of the stages' jitter variance
  (ff_cold, by hand calculation at a bandwidth of 8.6 MHz).
* Slvt switches short both resistors while ``en`` is low or ``hold`` is set, so the NMOS line
  settles on its diode in about 300 ns at tt. The line time constants R·C are 3.0 and 6.0 µs at tt, 4.32 and 8.64 µs at ss_hot and 1.92 and
  3.84 µs at ff_cold.
* ``vt`` reaches the stages through mirrors of current gain 5/3 with no filter (a 384-fin
  device over 1.17 kΩ), so the loop's control path keeps its speed.
* ``bias`` drops its 500 kΩ and 1 pF filter, whose noise the PMOS line filter now covers.

The ring grows from 59 to 78 FinFETs and carries 450 pF of line capacitance. The figures below
are the schematic's, from ``python3 -m kasro.bench ring --corner C`` and ``python3 -m kasro.bench
model --corner C`` at every corner on commit 121d946, the jitter figures being the model
estimate's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the repair
     - Repaired ring
   * - Lowest frequency, highest frequency (GHz), worst corner
     - 4.96, 9.15
     - 4.86, 9.27
   * - Smallest band overlap (%)
     - 47.6
     - 49.0
   * - Tracking range left (%), worst corner
     - 26.4
     - 26.2
   * - Ring power at tt (mW)
     - 2.07
     - 2.24
   * - ``loop_gain_ratio`` at ss_hot
     - 0.711
     - 0.818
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
0.35 mV during the run. From a +10 degree step it locked (drift -0.010 degree, 2.79 mW). The
whole-deck bench of the tree, with the bypass copy taken out and longer runs, locks at every
corner (loop note). The centring loop keeps 45.8 degrees of phase margin at ff_hot (Time
constants, above).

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
   * - Line filters of 50 pF and 20 kΩ added 0.42 of the stages' jitter variance at tt, and
       80 and 100 pF still added 0.20 at ff_cold, by the calculation of Line filters.
     - The resistor's noise above the corner falls only as 1/(R·C²), and ff_cold has the
       smallest passives and the largest sensitivity to the NMOS line.
     - 150 pF on the PMOS line and 300 pF on the NMOS line, each with 20 kΩ.
   * - With the ``vt`` share moved into its own path at a current gain of 2, Kvco at 8 GHz rose
       from 2.25 to 2.70 GHz/V at tt (``tb_ring``).
     - The share no longer shares the mirror node with the fixed share, whose diode drop had
       been compressing it.
     - The tuning controls are 5/3 of their diodes' fins. Kvco reads 2.27 GHz/V.
   * - With ``hold`` set, the NMOS line would settle on its diode's 1/gm with a time constant of
       about 300 ns at tt, by hand.
     - Shorting the resistor leaves the 300 pF on an 18-fin diode at about 57 µA.
     - An eight-times copy of the NMOS mirror and diode joined in while the lines were bypassed,
       switched by their gates only. It was taken out again (next row), and the hold outlasts
       the 300 ns.
   * - The whole-deck loop's hold read the lock point 50 mV above the sweep's at ss_hot and
       67 mV above it at ff_hot, and the loop's lock point kept moving after the release.
     - The boost copy's 160 slvt fins, off in the filtered state, leaked into ``nb`` at hot, so
       the NMOS line sat 2.4 mV higher filtered than bypassed at ss_hot (0.3415 against
       0.3391 V, operating points of the ring deck by hand, schematic, on the ring of commit
       c335eee). The ring's rate changed by 1.2 % over the
       line's time constant after each hold, and the sweeps, run filtered, saw the leak.
     - The boost copy and its four switches are gone (commit 121d946). The two states now
       differ by 0.11 mV at ss_hot, and the sweep's 8 GHz point there moved from 0.3066 to
       0.3588 V (ring bench at ss_hot on commit 121d946).
   * - Without the copy, the NMOS line stood 97 mV short of its level at ss_hot 0.78 µs after
       ``en``, where the logic's first count fell (run of the lines alone with ``hold`` set,
       schematic, on the ring of commit 121d946).
     - The line charges from ``vss`` on the mirror's current alone (about 57 µA into 300 pF at tt)
       until the diode takes over.
     - The logic's bias wait is 1280 reference cycles (5.12 µs), after which the line is within
       0.11 mV at ss_hot and closer elsewhere (Time constants, above).
   * - After each enable the lines start from the clamps' rails and need microseconds to
       settle, longer than any bench run.
     - The line capacitors hold a few hundred pF behind 20 kΩ.
     - The ring decks preset the two line capacitors by ``.ic`` from a one-step run with ``en``
       high.
   * - A bypass run of 900 ns with the whole bias block stopped with 'Timestep too small' at
       ``xbias.ng``, at 8 and at 4 ps steps.
     - Not found.
     - The bypass run uses the ring bench's stand-in for the bias block, at 3 ps steps.
   * - The whole transistor loop at tt did not lock from the default -10° step with the
       repaired ring (drift -0.24° over the last 20 cycles).
     - Its presets missed the aimed start by up to 10°, so the run started at -19.5° and left
       part of the step in the loop's slow mode. Why the presets did not converge was not found.
     - Not fixed. The same deck locks from a +10° step.
