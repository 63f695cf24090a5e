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
figures of ``tb_bias``, ``tb_rcpd`` and ``tb_tia`` come from the current benches, run with
``python3 -m kasro.bench NAME --corner C`` on one core on commit 5ec886a (``tb_tia`` on commit
f6cf31a, whose bench feeds the detector's 11.5 kOhm load), and ``cells.spice`` held every leaf
block. Figures named as model figures come from ``python3 -m kasro.bench model --corner C`` on
commit 5ec886a.

Phase detector
--------------

Both mixers switch fully, because every clock input is rail to rail. The slvt switches
therefore drop only a few tens of millivolts, and the 0.7 V stack (tail, two switch levels,
the opposite mixer's two switch levels and its tail) leaves each tail more than 0.1 V. The
tails follow 1/``rfac`` like every bias current, so they are kept at 12.5 uA and the load is
made large: at slow, hot, 0.665 V with the resistors 20 % low, 20 uA tails left saturation
(see the failures below). Two 11.5 kOhm resistors from ``v0`` and ``v0b`` to a centre node
``cm`` set the differential gain.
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
     - nmos_lvt 10 fins, 40 nm, 1.25:1 on the 8-fin ``ibn`` diode
     - 12.5 uA
   * - Complementary tail
     - pmos_lvt 8 fins on an 8-fin diode
     - 12.5 uA at ``0011``, equal to the primary tail, which puts the smallest ripple at
       ``0011`` at tt
   * - Switches
     - nmos_slvt 2 fins, pmos_slvt 3 fins, 20 nm
     - under 30 mV drop at 12.5 uA, and the same gate load on ``refiq`` and the divider as
       lvt
   * - Trim units
     - nmos_lvt 1 fin, 40 nm, with a 1-fin switch
     - 1/8 of ``ibn``
   * - Load
     - 2 x 11.5 kOhm and 2 x 50 fF
     - Kpd near 0.18 V/rad, output pole near 250 MHz
   * - Common-mode loop
     - nmos_slvt 8 fins pair on an 18.75 uA tail, 7.8 uA fed into ``cm``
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
     - ss_hot_rc_low
   * - ``kpd_v_per_rad``
     - 0.180
     - 0.174
     - 0.167
     - 0.184
     - 0.196
     - 0.155
   * - ``vpd_0_mv``
     - -1.18
     - -1.31
     - -0.94
     - -1.05
     - -1.54
     - -1.03
   * - ``vcm_v``
     - 0.351
     - 0.334
     - 0.331
     - 0.368
     - 0.378
     - 0.328
   * - ``vcm_0000_v``
     - 0.304
     - 0.286
     - 0.290
     - 0.325
     - 0.326
     - 0.287
   * - ``ripple_mv``
     - 3.9
     - 2.1
     - 6.5
     - 6.1
     - 14.2
     - 10.0
   * - ``ripple_0000_mv``
     - 31.9
     - 21.6
     - 35.2
     - 41.7
     - 26.8
     - 32.7
   * - ``power_uw``
     - 31.8
     - 25.0
     - 34.2
     - 42.2
     - 30.4
     - 34.7

A hand run of five ``tb_rcpd`` detectors at 0 degrees, one per trim code, gave 31.5, 15.0,
3.4, 18.4 and 32.4 mV of ripple for ``0000`` to ``1111`` at tt. The smallest ripple is at
``0011`` at tt and ss_hot (1.7 mV) and at ``0001`` at ff_hot (7.9 mV), so the trim reaches the
balance from both sides at every corner run. The model bench puts the differential output
pole at 274 MHz at tt and 196 to 431 MHz over the corners and ``ss_hot_rc_low``. On the
earlier detector (7 kOhm, 20 uA tails) the output was linear to beyond +/-30 degrees; that
run was not repeated.

Transconductor
--------------

An NMOS slvt pair of 32 fins a side, on a tail of twice ``ib_tia`` (16 uA at tt), drives two
pmos_slvt diodes. The pair runs in weak inversion and the slvt loads hold its drains about
70 mV above lvt loads, so the stack keeps its headroom where the servo asks for the most
current. One diode is copied to the output PMOS, the other reaches the output NMOS through a
PMOS-to-NMOS mirror, so the output current is ``gm (v0 - v0b)``. Each output device is a self-cascode: a device six times wider sits on
the mirror device's gate, which holds the lower device near 0.1 V without a cascode bias.
The output resistance stays above 350 kOhm from ``vc`` = 0.2 to 0.5 V at every corner but
ss_hot, where it is 289 kOhm at 0.2 to 0.25 V and 110 kOhm at 0.45 to 0.5 V, still 23 times
R1 there (4.68 kOhm).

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

The bench ``tb_tia`` feeds the inputs through 11.5 kOhm, like the detector's outputs, forces
``vc`` with a voltage source for the current figures, and drives a second copy into 10 pF
for the hold steps. Its levels scale with the supply as the bias ladder's do. ``gm_us`` is
taken from +/-10 mV steps at ``vc`` = 0.35 V, ``rout_kohm`` from ``vc`` = 0.3 and 0.4 V,
and the switch resistance from 10 mV across the closed switch. Settling is to within 1 mV
after a 0.15 V step.

.. list-table:: ``tb_tia`` (ideal 10 uA on ``ib``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``gm_us``
     - 227
     - 165
     - 256
     - 288
     - 196
   * - ``rout_kohm`` (0.3 to 0.4 V)
     - 1354
     - 707
     - 1527
     - 1437
     - 1071
   * - ``rout_lo_kohm`` (0.20 to 0.25 V)
     - 656
     - 289
     - 933
     - 956
     - 351
   * - ``rout_hi_kohm`` (0.45 to 0.50 V)
     - 726
     - 110
     - 630
     - 1380
     - 633
   * - ``offset_na`` at zero input
     - -20
     - 178
     - 112
     - -48
     - -217
   * - Output current range at ``vc`` = 0.15 to 0.55 V, uA
     - -14.5 to 14.9
     - -12.8 to 14.6
     - -13.5 to 14.3
     - -14.8 to 14.8
     - -15.7 to 15.6
   * - ``rsw_lo_ohm``, ``rsw_mid_ohm``, ``rsw_hi_ohm``
     - 291, 697, 417
     - 410, 1027, 638
     - 340, 909, 507
     - 215, 464, 282
     - 260, 554, 350
   * - Settling into 10 pF (lo, mid, hi, mid), ns
     - 15, 22, 21, 33
     - 21, 32, 32, 49
     - 17, 28, 25, 42
     - 11, 16, 14, 23
     - 13, 19, 18, 28
   * - ``power_uw``
     - 32.3
     - 31.0
     - 29.4
     - 33.7
     - 35.8

The output current range is the current at +/-150 mV of input, the least of the values
at ``vc`` = 0.15 and 0.55 V. These runs put 10 uA on ``ib``, so they show the transconductor
alone. In the loop the servo sets ``ib`` for a gm of ``1/(4*Rga)`` (see ``tb_bias`` below).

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
     - 220.3
     - 164.9
     - 243.2
     - 278.5
     - 193.0
   * - ``gm_cm33_us``
     - 224.9
     - 166.0
     - 252.0
     - 284.8
     - 195.2
   * - ``gm_cm36_us``
     - 227.6
     - 164.4
     - 256.7
     - 289.1
     - 196.5
   * - ``gm_cm39_us``
     - 228.9
     - 158.1
     - 258.7
     - 292.3
     - 197.0
   * - ``rout_cm30_kohm``
     - 1418
     - 754
     - 1646
     - 1492
     - 1103
   * - ``rout_cm33_kohm``
     - 1375
     - 723
     - 1562
     - 1455
     - 1082
   * - ``rout_cm36_kohm``
     - 1346
     - 700
     - 1512
     - 1430
     - 1065
   * - ``rout_cm39_kohm``
     - 1323
     - 684
     - 1479
     - 1410
     - 1052

From 0.30 to 0.39 V the gm moves by at most 7 % at every corner run. At ss_hot it falls by
5 % from 0.33 to 0.39 V, against 11 % with the earlier 12-fin pair and lvt loads.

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

A copy of the reference current feeds an nmos_lvt diode of 8 fins (``ibq``) of its own, so
the ring's start does not kick ``ibp`` and the servo through ``ibd``. Its gate drives the
output device ``Nro`` (nmos_lvt, 132 fins at 40 nm) directly, for the 180 uA that the ring
takes at tt. The share has no filter of its own, because the ring's PMOS line filter takes
out its noise together with that of the ring's mirror diode (``doc/ring.rst``).

Transconductor servo
~~~~~~~~~~~~~~~~~~~~

The servo contains a half-size replica of the transconductor: the input pair (nmos_slvt, 16
fins a side), the two pmos_slvt diodes and both output paths (PMOS self-cascode from one diode,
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
with a diode like its receiver's. ``ibr`` drives a pmos_slvt diode of 80 fins at 40 nm to
``vdd``, which stands in for the ring's mirror diode. ``ib_tia`` feeds a ``tia`` whose inputs
sit at ``vdd/2``, and ``gm_us`` is taken from +/-10 mV steps with ``vc`` held at ``vdd/2``.
``gm_r`` is that gm times 5.02 kOhm times ``rfac``, which is 0.937 where gm meets the servo's
target of ``1/(4*Rga)``. The columns come from ``python3 -m kasro.bench tb_bias --corner C`` on
commit 5ec886a.

.. list-table:: ``tb_bias``
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ss_hot_rc_low
   * - ``ibn_ua``
     - 10.51
     - 8.74
     - 12.77
     - 13.22
     - 9.08
     - 12.58
   * - ``ibp_ua``
     - 10.68
     - 8.91
     - 12.50
     - 13.47
     - 9.63
     - 12.60
   * - ``ib_fd_ua``
     - 10.50
     - 8.71
     - 12.74
     - 13.20
     - 9.06
     - 12.51
   * - ``ib_tia_ua``
     - 8.02
     - 9.31
     - 8.74
     - 7.96
     - 8.04
     - 18.58
   * - ``ibr_ua``
     - 179.5
     - 149.9
     - 211.1
     - 226.4
     - 161.2
     - 212.7
   * - ``ibr_drain_v``
     - 0.418
     - 0.411
     - 0.338
     - 0.434
     - 0.513
     - 0.377
   * - ``gm_us``
     - 190.1
     - 158.5
     - 228.6
     - 239.9
     - 164.3
     - 221.4
   * - ``gm_r``
     - 0.954
     - 0.955
     - 0.918
     - 0.963
     - 0.990
     - 0.889
   * - ``power_uw``
     - 122.7
     - 103.8
     - 135.4
     - 156.8
     - 118.9
     - 162.0
   * - ``ioff_na``
     - 196
     - 1948
     - 66
     - 80
     - 3233
     - 2032

``ibr`` settles with the core, within 0.001 % of its final value 50 ns after ``en`` rises at
every corner run. The servo sets ``ib_tia`` to 8 to 9.3 uA at the five corners and to 18.6 uA
at ``ss_hot_rc_low``, where the resistors are small and the transistors slow, and gm there is
5 % under the servo's target. Before the transconductor's pair was widened, the servo asked
for 30 uA at that crossing and gm stopped at 0.69 of the target (see the failures below).

The supply pushing below was taken on an earlier block, with ``Nro`` at 235 fins (320 uA at
tt) and ``ibr`` filtered, and was not repeated. It came from a DC sweep of the block alone
(``en`` tied to ``vdd``, ``ibr`` into a 288-fin diode, ``ibn`` into an 8-fin diode) at each
corner's models, temperature and ``rfac``, with the supply at 0.665, 0.700 and 0.735 V.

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

The detector's tails and the transconductor's gm both follow a resistor of the filter's kind, so
Kpd·gm·R1 would hold over the spread of the passives if every device kept its headroom. The
table gives the model bench's figures, which measure Kpd with ``refiq`` from a 50 Ohm sine and
gm in place at the detector's common mode. ``ss_hot_rc_low`` is the range crossing with slow,
hot transistors at 0.665 V and both passives at 0.8, where the currents are highest for the
least headroom. There Kpd falls by 11 % against ss_hot and gm by 4 % against its servo's
target, and the bandwidth is lowest (8.75 MHz) and the peaking highest (1.68 dB) of every
corner and crossing run.

.. list-table:: Loop-gain factors (model bench, commit 5ec886a, schematic inputs)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - ss_hot_rc_low
   * - Kpd (V/rad)
     - 0.180
     - 0.173
     - 0.166
     - 0.184
     - 0.196
     - 0.154
   * - gm at ``vdd/2`` in place (uS)
     - 190.2
     - 158.5
     - 228.5
     - 240.0
     - 164.6
     - 222.9
   * - gm·R1
     - 0.742
     - 0.742
     - 0.713
     - 0.749
     - 0.770
     - 0.695
   * - Kpd·gm·R1 (V/rad)
     - 0.1335
     - 0.1285
     - 0.1184
     - 0.1375
     - 0.1507
     - 0.1072
   * - ``loop_gain_ratio``
     - 1.106
     - 0.955
     - 1.193
     - 1.177
     - 0.996
     - 0.779
   * - ``bw_min_mhz``
     - 15.45
     - 12.68
     - 15.19
     - 15.69
     - 13.69
     - 8.75
   * - ``bw_max_mhz``
     - 16.53
     - 14.40
     - 18.27
     - 16.93
     - 14.37
     - 10.41
   * - ``peaking_db``
     - 0.92
     - 0.80
     - 0.95
     - 1.24
     - 1.01
     - 1.68

When you place the loop filter, use Kpd = 0.180 V/rad and gm = 190 uS at tt.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At ``ss_hot_rc_low`` (ss, 0.665 V, 125 °C, resistors and capacitors 20 % low) the
       model bench gave a bandwidth of 5.12 MHz, 2.43 dB of peaking and a
       ``loop_gain_ratio`` of 0.438 (commit 7ca613c).
     - Every bias current follows 1/``rfac``. The servo asked the transconductor for 233 uS
       on 30 uA of ``ib_tia``, but its 12-fin pair's drains sat at 0.24 V and its tail at
       0.11 V, so gm stopped at 158 uS. The detector's 20 uA tails left saturation and lost
       a fifth of Kpd (0.119 V/rad against 0.148 at ss_hot).
     - The transconductor's pair went to 32 fins with pmos_slvt loads and output mirrors,
       and the servo's replica followed. The detector's switches went to slvt, its tails to
       12.5 uA with equal N and P tails, and its load to 11.5 kOhm. The model bench now
       gives 8.75 MHz, 1.68 dB and 0.779 there (commit 5ec886a). A first attempt with a
       24-fin pair and 15 uA tails on 9.33 kOhm gave 8.00 MHz, 1.78 dB and 0.714.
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

- Kpd·gm·R1 spreads 1.27 over the five corners and 1.41 with ``ss_hot_rc_low``, against the
  1.10 that the plan allows. Kpd still falls by 11 % at ``ss_hot_rc_low`` against ss_hot,
  and gm by 4 % against its target, because the tails there run at 1.5 times their ss_hot
  current. Every bandwidth and peaking row holds with it (``doc/crossings.rst``).
- ``ibr`` and its receiving diode have no supply-pushing figure on the present block.
- The bias draws 157 uW at ff_cold and 162 uW at ``ss_hot_rc_low``, because the reference
  current rises with ``rfac`` at 0.8.
- ``bias`` has 56 FinFETs, 29 of them in the servo, and ``tia`` 23.
- At ss_hot, ``tb_tia`` gives an output resistance of only 110 kOhm at ``vc`` = 0.45 to
  0.50 V, against 707 kOhm at 0.3 to 0.4 V.
- The ladder's source resistance is 2.9 to 3.5 kOhm at tt, which adds about 35 ns of time
  constant to a 10 pF hold step beyond the figures above (the bench uses ideal levels).
