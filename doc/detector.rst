Detector, transconductor and bias
=================================

The phase detector (``rcpd``) follows the complementary detector of *An 88.5 fs rms
Integrated Jitter and -76.2 dBc Reference Spur mmW PLL Utilizing a Ripple Compensation
Phase/Frequency Detector* (Liang et al., IEEE Transactions on Circuits and Systems I, 2024),
section III-A and Fig. 3. An NMOS Gilbert switch mixer multiplies ``refi`` by ``divq`` and
sinks its tail current from ``v0`` or ``v0b``. A PMOS mixer multiplies ``refq`` by ``divi``
and sources its tail current into the same two nodes. The PMOS tail is the one that the trim
sets. Both mixers sit at quadrature when ``refi`` is aligned with ``divi``, so their average
outputs are zero, and their ripple at twice the reference frequency is the same waveform
with opposite sign, so it cancels when the two tails match. The transconductor (``tia``)
turns ``v0 - v0b`` into a current into ``vc``. The bias block (``bias``) feeds both, and it
holds the three levels that ``tia`` ties ``vc`` to while ``hold`` is asserted.

Every figure below comes from the benches in ``benches/`` run by hand. The header and
``.spiceinit`` were written by ``python3 -m kasro.spice FOLDER --corner C``, ``cells.spice``
held the three block files, and the bench was run with a control block that prints the end
time, on one core (``taskset -c 4 ngspice -b``). Each run reached its stop time. The
figures of ``tb_bias``, ``tb_rcpd`` and the common-mode rows of ``tb_tia`` come from the
current benches, run with ``python3 -m kasro.bench NAME --corner C`` on one core, and
``cells.spice`` held every leaf block. The other ``tb_tia`` rows are from the first bench.

Phase detector
--------------

Both mixers switch fully, because every clock input is rail to rail. The switches therefore
drop only a few tens of millivolts, and the 0.7 V stack (tail, two switch levels, the
opposite mixer's two switch levels and its tail) leaves each tail more than 0.1 V. Two
7 kOhm resistors from ``v0`` and ``v0b`` to a centre node ``cm`` set the differential gain.
The common-mode feedback is a source-coupled pair whose ``cm`` side is diode-connected to
``cm`` and whose other gate sits at ``vdd/2``. A fixed PMOS current is fed into ``cm`` so
that the pair side at ``cm`` stays inside its tail current over the whole trim range.

Each trim bit switches a 1.25 uA NMOS unit into the PMOS bias diode, on top of ``ibp``. Code
``0000`` gives 80 % and each further bit adds 10 %, so the bits drive NMOS switches at
ground and need no inverse.

.. list-table:: Detector devices
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - Primary tail
     - nmos_lvt 16 fins, 40 nm, 2:1 on the 8-fin ``ibn`` diode
     - 20 uA
   * - Complementary tail
     - pmos_lvt 7 fins on a 4-fin diode
     - 21.9 uA at ``0011``, 9 % above the primary tail (see the failures below)
   * - Switches
     - nmos_lvt 2 fins, pmos_lvt 3 fins, 20 nm
     - under 30 mV drop at 20 uA
   * - Trim units
     - nmos_lvt 1 fin, 40 nm, with a 1-fin switch
     - 1/8 of ``ibn``
   * - Load
     - 2 x 7 kOhm and 2 x 80 fF
     - Kpd near 0.16 V/rad, output pole near 250 MHz
   * - Common-mode loop
     - nmos_slvt 8 fins pair on a 30 uA tail, 12.5 uA fed into ``cm``
     - keeps ``cm`` within about 45 mV of ``vdd/2`` over the trim range

The bench ``tb_rcpd`` drives the reference and divider phases from pulse sources through
100 Ohm into inverters, at 250 MHz with 20 ps edges, and loads each detector with a
``tia`` whose ``vc`` is held at 0.35 V. Each detector's tails come from its own ``bias``
block. Figures are averages over the last two of six reference cycles. A positive phase error delays the divider, and it gives a positive
``v0 - v0b`` and a current out of ``vc`` from the transconductor.

.. list-table:: ``tb_rcpd`` (tails from ``bias``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``kpd_v_per_rad``
     - 0.168
     - 0.149
     - 0.143
     - 0.179
     - 0.187
   * - ``vpd_0_mv``
     - -1.02
     - -1.03
     - -0.80
     - -0.89
     - -1.21
   * - ``vcm_v``
     - 0.352
     - 0.324
     - 0.329
     - 0.376
     - 0.383
   * - ``vcm_0000_v``
     - 0.310
     - 0.290
     - 0.299
     - 0.331
     - 0.332
   * - ``ripple_mv``
     - 5.3
     - 7.3
     - 12.0
     - 16.4
     - 19.2
   * - ``ripple_0000_mv``
     - 23.1
     - 17.3
     - 26.9
     - 27.7
     - 16.5
   * - ``power_uw``
     - 43.5
     - 33.4
     - 44.6
     - 58.4
     - 42.2

A hand run at tt with five detectors at 0 degrees (one per trim code, 1 fF loads) gave
23.3, 9.7, 5.2, 15.4 and 23.6 mV of ripple for ``0000`` to ``1111``. The output common mode
moved from 0.307 to 0.386 V over the same codes. The same run gave 82.7 and -85.6 mV at +30
and -30 degrees, the same 0.161 V/rad as at +/-10 degrees, so the characteristic is linear
well beyond +/-20 degrees. A small-signal run at tt with the switches held in one state put
the differential output pole at 290 MHz (13.4 kOhm differential).

Transconductor
--------------

An NMOS slvt pair on a 20 uA tail drives two PMOS diodes. One diode is copied to the output
PMOS, the other reaches the output NMOS through a PMOS-to-NMOS mirror, so the output current
is ``gm (v0 - v0b)``. Each output device is a self-cascode: a device six times wider sits on
the mirror device's gate, which holds the lower device near 0.1 V without a cascode bias.
The output resistance stays above 385 kOhm from ``vc`` = 0.2 to 0.5 V at the corners
run, which is 30 times an R1 of 12.8 kOhm.

When ``hold`` is high, an NMOS shorts the ``ib`` mirror input, which turns the whole
transconductor off, and a switch tree ties ``vc`` to ``vlo``, ``vmid`` or ``vhi``. Two
resistor-loaded inverters give the inverse of ``hold`` and ``hsel1``. Every level leaves
through devices that have at least 0.35 V of gate drive at tt: ``vlo`` through NMOS, ``vhi``
through PMOS, and ``vmid`` through either. The root is a transmission gate.

.. list-table:: Hold selection
   :header-rows: 1

   * - ``hold``
     - ``hsel1 hsel0``
     - ``vc``
   * - 0
     - any
     - driven by the transconductor
   * - 1
     - 00 or 11
     - ``vmid``
   * - 1
     - 01
     - ``vlo``
   * - 1
     - 10
     - ``vhi``

The bench ``tb_tia`` feeds the inputs through 7 kOhm, like the detector's outputs, forces
``vc`` with a voltage source for the current figures, and drives a second copy into 10 pF
for the hold steps. Its levels scale with the supply as the bias ladder's do. ``gm_us`` is
taken from +/-10 mV steps at ``vc`` = 0.35 V, ``rout_kohm`` from ``vc`` = 0.3 and 0.4 V,
and the switch resistance from 10 mV across the closed switch. Settling is to within 1 mV
after a 0.15 V step.

.. list-table:: ``tb_tia`` (ideal 10 uA on ``ib``)
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - ``gm_us``
     - 197
     - 185
     - 167
   * - ``rout_kohm`` (0.3 to 0.4 V)
     - 1605
     - 1423
     - 1140
   * - ``rout_lo_kohm`` (0.20 to 0.25 V)
     - 1003
     - 708
     - 385
   * - ``rout_hi_kohm`` (0.45 to 0.50 V)
     - 670
     - 766
     - 675
   * - ``offset_na`` at zero input
     - 104
     - -22
     - -213
   * - Output current range at ``vc`` = 0.15 to 0.55 V, uA
     - -12.0 to 11.5
     - -12.6 to 12.9
     - -12.8 to 13.7
   * - ``rsw_lo_ohm``, ``rsw_mid_ohm``, ``rsw_hi_ohm``
     - 340, 909, 507
     - 291, 697, 417
     - 260, 554, 350
   * - Settling into 10 pF (lo, mid, hi, mid), ns
     - 17, 28, 25, 42
     - 15, 22, 21, 33
     - 13, 19, 18, 28
   * - ``power_uw``
     - 28.5
     - 31.4
     - 34.8

The output current range is the current at +/-150 mV of input, the least of the values
at ``vc`` = 0.15 and 0.55 V. A DC sweep at tt gave 5.39 uA at 30 mV of input, 3 % below
the small-signal gm.

The detector's output common mode runs from 0.29 V (``0000`` at ss_hot) to about 0.38 V
(``0011`` at ff_hot), and higher trim codes raise it further. ``tb_tia`` therefore also
runs four copies whose inputs sit at 0.30, 0.33, 0.36 and 0.39 V, each on its own ideal
10 uA and its own supply. It prints ``gm_cmNN_us`` from +/-10 mV steps at ``vc`` = 0.35 V
and ``rout_cmNN_kohm`` from ``vc`` = 0.3 and 0.4 V.

.. list-table:: ``tb_tia`` over input common mode (ideal 10 uA on ``ib``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``gm_cm30_us``
     - 178.8
     - 132.4
     - 185.5
     - 228.5
     - 163.9
   * - ``gm_cm33_us``
     - 183.6
     - 132.9
     - 194.8
     - 235.1
     - 166.1
   * - ``gm_cm36_us``
     - 185.6
     - 129.0
     - 198.1
     - 238.8
     - 167.1
   * - ``gm_cm39_us``
     - 185.1
     - 118.1
     - 196.3
     - 240.8
     - 166.8
   * - ``rout_cm30_kohm``
     - 1527
     - 859
     - 1817
     - 1573
     - 1190
   * - ``rout_cm33_kohm``
     - 1455
     - 800
     - 1663
     - 1515
     - 1156
   * - ``rout_cm36_kohm``
     - 1410
     - 762
     - 1583
     - 1479
     - 1132
   * - ``rout_cm39_kohm``
     - 1379
     - 736
     - 1534
     - 1454
     - 1114

From 0.30 to 0.36 V the gm moves by at most 7 % at every corner run, and ``tia`` was left
unchanged. At 0.39 V and 0.665 V it falls by 11 % at ss_hot, where the detector reaches
0.39 V only at the highest trim codes. With the servo's larger ``ib_tia`` at ss_hot (15 uA)
the tail has less headroom, and a hand run gave 23 % less gm at 0.39 V than at 0.33 V.

Bias
----

The bias block makes one reference current, about 10 uA at tt, that is flat over temperature
and inverse to a resistor of the filter's kind. Every current output except ``ib_tia`` is a
copy of it. The transconductor's bias comes from a servo that holds the transconductor's gm
at the inverse of a resistor of the same kind.

.. list-table:: Ports of ``bias``
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``en``
     - in
     - Enable. While it is low, every current is off and the ladder is open.
   * - ``ibn``, ``ib_fd``, ``ib_ed``
     - out, sourced
     - 10.5 uA at tt, the reference current
   * - ``ibp``
     - out, sunk
     - 10.7 uA at tt, the reference current
   * - ``ib_tia``
     - out, sourced
     - Tail bias of the transconductor, set by the servo for 189 uS at tt, inverse to ``rfac``
   * - ``ibr``
     - out, sunk
     - The ring's fixed share, 180 uA at tt, sunk from the ring's PMOS mirror diode
   * - ``vlo``, ``vmid``, ``vhi``
     - out
     - Hold levels, 2/7, 1/2 and 5/7 of ``vdd``
   * - ``vdd``, ``vss``
     - supply
     -

Reference core
~~~~~~~~~~~~~~

The core is a beta multiplier whose two NMOS devices are of different flavours at the same
density: an nmos_lvt diode (12 fins) and a degenerated nmos_slvt device (12 fins over
``Rc`` = 4.8 kOhm). The current is then the threshold difference of the two flavours over
``Rc``, about 48 mV. At equal density that difference moved under 1 % from -40 to 125 C and
between the ss, tt and ff cards (61.2, 60.9 and 60.6 mV for diodes at 5 uA on 6 fins), so
the current is flat over temperature and follows 1/``rfac``. An nmos_slvt cascode of 48
fins on the same gate holds the slvt device's drain near 0.1 V, and every PMOS mirror is a
self-cascode (4 fins under 24 fins on one gate), because the core and its copies otherwise
followed the supply by 3 to 5 % over 0.665 to 0.735 V. The start-up inverter and its
``en``-gated kicker are kept from the first core.

Ring share
~~~~~~~~~~

A copy of the reference current feeds an nmos_lvt diode of 8 fins (``ibd``). Its gate
voltage reaches the output device ``Nro`` (nmos_lvt, 40 nm) through ``Rf`` = 500 kOhm and
``Cf`` = 1 pF, both scaled by the corner. The filtered gate node is ``ibrg``, so a deck
presets it as ``.ic v(xbias.ibrg)=...``. The filter's corner is 318 kHz at tt and at most
497 kHz (ff_cold). The output current is set by the ``nfin`` of ``Nro`` alone, about 1.36 uA a
fin. It was first 235 fins for 320 uA at tt, and is now 132 fins for the 180 uA that the ring
takes. ``Nro`` works with its drain at 0.25 V or more at ss_cold.

The filter's time constant is 0.5 us at tt and up to 0.72 us, so on its own it would take
about 2.3 to 3.3 us to bring ``ibr`` within 1 % after ``en`` rises (calculated, not run).
Two series NMOS switches therefore short ``Rf`` from the rise of ``en`` until an RC delay
(``Rd`` = 500 kOhm, ``Cd`` = 0.5 pF) crosses an inverter's threshold, about 170 ns at tt
and 110 to 250 ns over the corners. While ``en`` is low, an rvt device of 200 nm discharges
``ibrg``. A short device leaked 1 nA there, which through ``Rf`` put ``ibr`` 0.9 % low.

Transconductor servo
~~~~~~~~~~~~~~~~~~~~

The servo contains a half-size replica of the transconductor: the input pair (nmos_slvt, 6
fins a side), the two PMOS diodes and both output paths (PMOS self-cascode from one diode,
PMOS-to-NMOS mirror and NMOS self-cascode from the other). A second set of output paths
takes the two drain currents the other way round. The replica's gates sit on ``ga`` and
``gb``, where a copy of the reference current ``I`` flows through ``Rga`` = 1.34 kOhm and
``Rgb`` = 33 kOhm, so its input is ``dV = I*Rga`` (13 mV at tt) at about 0.33 V of common
mode. The difference of the two outputs is twice the replica's gm times ``dV`` and carries
no offset of the output paths. It is compared with ``I/4`` (a 2-fin copy on the 8-fin
``ibd`` diode) at node ``x``, which drives the PMOS that sets the replica's tail and
``ib_tia``. The loop settles when the replica's gm is ``1/(8*Rga)``, which makes the
transconductor's gm ``1/(4*Rga)`` and independent of ``I``. An nmos_slvt common-gate device
on ``vhi`` holds the first output near 0.3 V, close to where ``vc`` sits in lock.

Why the first core did not hold gm·R
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core was a 4:1 beta multiplier on nmos_slvt. Its current behaved like a
weak-inversion core, ``I*R = n*VT*ln 4``: 10.04, 10.41 and 12.29 uA at ss_cold, tt and ff_hot
while ``1/rfac`` went from 1.25 to 0.83, and 10.4 uA times 4.7 kOhm is the 47 mV of
``n*VT*ln 4`` at 27 C. The transconductor's pair at the same density does not follow the
weak-inversion law over temperature: its gm at a fixed 10 uA fell only 15 % from -40 to
125 C (197 to 167 uS), against 41 % for 1/T, because it runs in moderate inversion when
cold. gm·R is the pair's gm/I times the core's I·R, so it rose with temperature by 1.46.
The transconductor's output mirrors add a second error: they pass 0.66 (ss_hot), 0.71 (tt)
and 0.74 (ff_hot) of the pair's small-signal gm (device gm read from the operating point).
No core that sets only the pair's current can follow both, which is why the servo replicates
the whole transconductor. A replica of the pair alone still spread gm·R by 1.26, and a
replica with one output path by 1.36, because the output paths' offset (the PMOS path's
ratio against the NMOS path's) was up to 10 % of the compared current.

Results
~~~~~~~

``tb_bias`` raises ``en`` at 20 ns from a 100 Ohm source and loads every current output
with a diode like its receiver's. ``ibr`` drives a pmos_slvt diode of 288 fins at 40 nm to
``vdd``, which stands in for the ring's mirror diode, and an unfiltered copy of ``Nro`` in
the bench, whose gate is on ``ibd``, shows when the filter has caught up. ``ib_tia`` feeds
a ``tia`` whose inputs sit at ``vdd/2``, and ``gm_us`` is taken from +/-10 mV steps with
``vc`` held at ``vdd/2``. ``gm_r`` is that gm times R1 = 5.02 kOhm times ``rfac``. The corner columns come from
``python3 -m kasro.bench tb_bias --corner C``, and the two temperature columns from the same
bench at tt process with the header's ``.temp`` set to -40 and 125. These runs were made with
``Nro`` at 235 fins (320 uA at tt). With the 132 fins of the final block, ``ibr_ua`` scales by
132/235 and the other figures are unchanged, because ``Nro`` loads nothing but its own gate.

.. list-table:: ``tb_bias``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - tt, -40 C
     - tt, 125 C
   * - ``ibn_ua``
     - 10.51
     - 8.74
     - 12.77
     - 13.22
     - 9.08
     - 10.58
     - 10.57
   * - ``ibp_ua``
     - 10.68
     - 8.91
     - 12.49
     - 13.47
     - 9.63
     - 10.64
     - 10.93
   * - ``ib_fd_ua``
     - 10.49
     - 8.71
     - 12.74
     - 13.20
     - 9.06
     - 10.57
     - 10.55
   * - ``ib_tia_ua``
     - 10.32
     - 15.15
     - 13.27
     - 9.93
     - 9.69
     - 7.90
     - 15.08
   * - ``ibr_ua``
     - 321.4
     - 269.2
     - 374.7
     - 404.1
     - 288.4
     - 320.2
     - 329.3
   * - ``ibr_drain_v``
     - 0.460
     - 0.465
     - 0.381
     - 0.469
     - 0.560
     - 0.434
     - 0.502
   * - ``ibr_ratio``
     - 0.9960
     - 0.9974
     - 0.9861
     - 0.9942
     - 0.9962
     - 0.9951
     - 0.9969
   * - ``ibr_err50n_pct``
     - -20.40
     - -51.87
     - -54.20
     - -1.00
     - -4.70
     - -21.67
     - -17.46
   * - ``ibr_err100n_pct``
     - -0.17
     - -7.16
     - -7.72
     - 0.53
     - 0.33
     - -0.01
     - -0.29
   * - ``ibr_err200n_pct``
     - 0.24
     - 0.09
     - -0.23
     - 0.26
     - 0.24
     - 0.30
     - 0.19
   * - ``gm_us``
     - 189.0
     - 154.5
     - 225.8
     - 238.3
     - 163.5
     - 187.3
     - 190.0
   * - ``gm_r``
     - 0.949
     - 0.931
     - 0.907
     - 0.957
     - 0.985
     - 0.940
     - 0.954
   * - ``power_uw``
     - 122.0
     - 113.5
     - 138.3
     - 153.1
     - 117.6
     - 114.3
     - 137.9
   * - ``ioff_na``
     - 196
     - 1865
     - 69
     - 83
     - 3106
     - 75
     - 2500

``ibr_errNNn_pct`` is the error of ``ibr`` NN ns after ``en`` rises, against its value
360 to 400 ns after. ``ibr`` is within 1 % of its settled value 100 ns after ``en`` at tt,
at the ff corners and at -40 and 125 C. At ss_hot and ss_cold it is about 7 % low at 100 ns
and within 0.3 % at 200 ns. It therefore settles well inside the 0.5 us that the logic
waits, and while the bypass is still on.
The bench also prints ``ibr_settle_ns``, the last time ``ibr`` is 1 % away from its
unfiltered copy: 87 ns at tt, 139 ns at ss_hot and 51 and 60 ns at ff_cold and ff_hot.
``ibr_ratio`` is ``ibr`` against that copy after settling. Leakage into ``ibrg`` through
``Rf`` (including the simulator's 1 GOhm shunts) sets it, and at ss_cold it reaches 1.4 %,
which leaves ``ibr_settle_ns`` meaningless there (3.6 ns).

The supply pushing was taken from a DC sweep of the block alone (``en`` tied to ``vdd``,
``ibr`` into the same 288-fin diode, ``ibn`` into an 8-fin diode) at each corner's models,
temperature and ``rfac``, with the supply at 0.665, 0.700 and 0.735 V.

.. list-table:: ``ibr`` and ``ibn`` against supply (DC sweep)
   :header-rows: 1

   * - Corner
     - ``ibr`` at 0.665 / 0.700 / 0.735 V (uA)
     - ``ibr`` change (%)
     - ``ibn`` change (%)
   * - tt
     - 315.3 / 319.6 / 323.6
     - 2.6
     - 1.1
   * - ss_hot
     - 267.5 / 271.1 / 274.4
     - 2.5
     - 1.3
   * - ss_cold
     - 376.7 / 382.3 / 387.4
     - 2.8
     - 1.1
   * - ff_cold
     - 391.5 / 397.2 / 402.6
     - 2.8
     - 1.1
   * - ff_hot
     - 280.0 / 283.5 / 286.9
     - 2.4
     - 1.1

Loop gain over corners
----------------------

The spread that the plan allows Kpd·gm·R1 over the corners is 1.10. With the new bias, gm·R1
holds within 1.09, but Kpd spreads 1.31, so the product spreads 1.42 (0.81 to 1.16 of tt).
The first bias spread it by about 3. Kpd in ``tb_rcpd`` now includes the bias: each detector
has its own ``bias`` block, supplied from the shared driver supply so that ``power_uw``
stays the detector's.

.. list-table:: Loop-gain factors (``tb_rcpd`` and ``tb_bias``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - tt, -40 C
     - tt, 125 C
   * - Kpd (V/rad)
     - 0.168
     - 0.149
     - 0.143
     - 0.179
     - 0.187
     - 0.174
     - 0.161
   * - gm (uS)
     - 189.0
     - 154.5
     - 225.8
     - 238.3
     - 163.5
     - 187.3
     - 190.0
   * - gm·R1
     - 0.949
     - 0.931
     - 0.907
     - 0.957
     - 0.985
     - 0.940
     - 0.954
   * - Kpd·gm·R1 (V/rad)
     - 0.1594
     - 0.1388
     - 0.1298
     - 0.1708
     - 0.1845
     - 0.1637
     - 0.1533
   * - Kpd·gm·R1 over tt
     - 1.000
     - 0.870
     - 0.814
     - 1.071
     - 1.157
     - 1.027
     - 0.961
   * - ``ibn`` times 7 kOhm times ``rfac`` (mV)
     - 73.6
     - 73.4
     - 71.5
     - 74.0
     - 76.2
     - 74.0
     - 74.0

The tail current times the load resistor (``ibn`` times 7 kOhm times ``rfac``) holds within
1.07 over the corners, so the rest of Kpd's spread is the detector's own. Per unit of
that product the detector gives 2.00 and 2.03 /rad at ss_cold and ss_hot, 2.28 at tt, and
2.41 and 2.46 at ff_cold and ff_hot. With the ideal 10 uA of the first bench it gave 2.21
at ss_cold, where ``I*R`` was 56 mV in place of 72 mV, so the detector compresses at
0.665 V on the slow corners as its tails rise. At tt process Kpd also falls from 0.174 to
0.161 V/rad between -40 and 125 C while ``ibn`` stays within 0.7 %. That belongs to the detector and is not corrected in the bias.

When you place the loop filter, use Kpd = 0.168 V/rad and gm = 189 uS at tt.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With equal tails, the ripple minimum sat between ``0011`` and ``0111`` (8.0 and
       3.9 mV).
     - The PMOS and NMOS mixers do not inject equal ripple at equal current.
     - The complementary tail was raised by 9 % (7 fins on a 4-fin diode). The minimum is
       now at ``0011`` at tt (5.2 mV).
   * - The output common mode fell to 0.288 V at ``0000``.
     - The 15 uA feedback tail left the ``cm`` side of the pair at 2 uA.
     - The feedback tail was doubled to 30 uA with the fed current scaled to match.
       ``0000`` now gives 0.307 V.
   * - ``rout`` fell to 217 kOhm at ``vc`` = 0.2 and 0.5 V.
     - The first self-cascode used slvt upper devices, which pushed the lower device to
       0.115 V and left the upper one out of saturation.
     - lvt upper devices six times wider. The same DC sweep gave 385 kOhm there.
   * - At ss_cold the ``vhi`` path measured 5.7 kOhm and ``vc`` reached only 0.494 V.
     - Two NMOS switches passed 0.5 V with 0.165 V of gate drive.
     - Resistor-loaded inverters for ``hold`` and ``hsel1``, a transmission-gate root, and
       ``vlo`` and ``vhi`` leaves on NMOS and PMOS. The ``vhi`` path is now 507 Ohm at
       ss_cold. This took the block to 23 FinFETs.
   * - The bias core ran at twice its current.
     - A netlist error put the PMOS diode's source on the NMOS drain.
     - Corrected.
   * - The bias current hardly moved when the core resistor changed.
     - The start-up inverter's output stayed at 0.26 V, so the kicker kept injecting.
     - A 200 nm rvt pull-up against a 16-fin slvt pull-down, and an rvt kicker.
   * - The bias outputs were 12 % low (8.74 uA).
     - The core's mirror device runs at a higher drain voltage than its diode, so the core's
       two branches differ by 15 %.
     - The core resistor was trimmed to 4.7 kOhm and the ``ibp`` sink to 10 fins.
   * - gm·R1 of the first constant-gm core spread 1.46 over the corners.
     - The core's current followed the weak-inversion law while the transconductor's pair
       runs in moderate inversion when cold, and its output mirrors pass 0.66 to 0.74 of
       the pair's gm.
     - A servo on a half-size replica of the whole transconductor sets ``ib_tia``.
   * - A beta multiplier with a resistor across its diode (a PTAT plus Vgs/R sum) stuck at
       several currents, and its current still rose 10 % over temperature.
     - The kicker held a second operating point, and Vgs at a PTAT current falls too little
       with temperature.
     - The core takes the threshold difference of an lvt and an slvt device.
   * - A replica of the pair alone spread gm·R1 by 1.26, one with a single output path by
       1.36.
     - The transconductor's output mirrors set part of its gm, and the output paths' own
       offset was up to 10 % of the compared current.
     - Two output paths with the drain currents crossed, whose difference carries no offset.
   * - A servo that compared the two outputs on resistors with a five-transistor amplifier
       left 2 to 50 mV between its inputs.
     - The amplifier's gain was about 5, and its output could not reach the tail device's
       gate at ff_hot.
     - The outputs are summed as currents on one high-impedance node, which drives the tail.
   * - At ss_hot and ss_cold, gm·R1 stayed 6 to 8 % under tt.
     - The replica's first output sat at 0.19 to 0.21 V, where its self-cascode devices lose
       gain.
     - An nmos_slvt common-gate device on ``vhi`` holds that output near 0.3 V.
   * - With ``en`` low, the bias drew 43 uA.
     - The servo node floated low and turned the tail sources on.
     - A PMOS on ``en`` pulls the servo node to ``vdd``.
   * - ``ibr`` sat 0.9 % under its unfiltered copy at tt.
     - The lvt switch that discharges ``ibrg`` leaked 1 nA through ``Rf``.
     - An rvt switch of 200 nm.
   * - ``ibr`` followed the supply by 5 % over 0.665 to 0.735 V.
     - The core's slvt device ran with 37 mV across it, so its current followed its drain.
       Single PMOS mirrors added more.
     - A 48-fin cascode on the core and self-cascode PMOS mirrors. 2.7 % remains.
   * - Transients stopped at enable and hold edges ("timestep too small"), at tt after
       changes and at ss_cold and ff_hot. A start-up inverter supplied from ``en`` stalled
       every run.
     - Not found. The stall follows the edge and not a device state, and every operating
       point solved.
     - The start-up inverter runs from ``vdd`` with an ``en``-gated kicker. The benches use
       ``.option rshunt=1e9 trtol=1`` and a 10 ps step limit (the detector bench runs at
       2 ps), hold and select edges 2 to 10 ns apart, and ``en`` from a 100 Ohm source.

Open problems
-------------

- Kpd·gm·R1 spreads 1.42 over the corners against the 1.10 allowed, because Kpd
  spreads 1.31. The tails hold their current times the load resistor within 1.07, and
  the rest is the detector's own gain falling at 0.665 V on the slow corners. The detector
  needs more headroom at ss, or the plan's gain select takes the remainder.
- gm·R1 still spreads 1.09. The replica's inputs sit at a fixed 0.33 V while the
  transconductor's follow the detector's common mode (0.29 to 0.38 V), and at ss_hot the
  transconductor's gm falls by 23 % from 0.33 to 0.39 V of input common mode.
- ``ibr`` follows the supply by 2.7 % over 0.665 to 0.735 V, against about 2 %.
- ``ibr`` and its unfiltered copy differ by up to 1.4 % (ss_cold) after settling.
- The bias draws 153 uW at ff_cold, just over 0.15 mW, because the reference current rises
  to 13.2 uA with ``rfac`` at 0.8.
- ``bias`` has 60 FinFETs, 28 of them in the servo.
- ``ibp`` runs 2 % under ``ibn`` at ss_cold and 6 % over it at ff_hot, which moves the trim's
  minimum. At 0011 the ripple is now 12 to 19 mV at the corners, against 5 mV at tt.
- ``tia`` has 23 FinFETs against about 20.
- At ss_hot, ``tb_tia`` gives an output resistance of only 120 kOhm at ``vc`` = 0.45 to
  0.50 V (20 times R1 there), against 773 kOhm at 0.3 to 0.4 V.
- The ladder's source resistance is 2.9 to 3.5 kOhm at tt, which adds about 35 ns of time
  constant to a 10 pF hold step beyond the figures above (the bench uses ideal levels).
- A closed-loop deck may need the same convergence options as the benches.
- ``blocks/kasro.sp`` still instantiates ``bias`` without ``ibr``.
