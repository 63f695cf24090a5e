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
time, on one core (``taskset -c 4 ngspice -b``). Each run reached its stop time.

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
``tia`` whose ``vc`` is held at 0.35 V. Figures are averages over the last two of six
reference cycles. A positive phase error delays the divider, and it gives a positive
``v0 - v0b`` and a current out of ``vc`` from the transconductor.

.. list-table:: ``tb_rcpd`` (ideal 10 uA on ``ibn`` and ``ibp``)
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - ``kpd_v_per_rad``
     - 0.124
     - 0.162
     - 0.199
   * - ``vpd_0_mv``
     - -0.75
     - -1.00
     - -1.26
   * - ``vcm_v`` (``0011``)
     - 0.336
     - 0.352
     - 0.371
   * - ``vcm_0000_v``
     - 0.301
     - 0.307
     - 0.318
   * - ``ripple_mv`` (``0011``, peak to peak)
     - 2.5
     - 5.4
     - 12.0
   * - ``ripple_0000_mv``
     - 20.3
     - 23.8
     - 26.6
   * - ``power_uw``
     - 43.8
     - 48.5
     - 52.9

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

Bias
----

A beta-multiplier core sets the currents. Its diode device is the same nmos_slvt at the same
density as the transconductor's input pair (12 fins at 10 uA), and its degeneration resistor
is written like the filter's resistors, so that the pair's gm follows the resistor. PMOS
mirrors source ``ibn``, ``ib_tia``, ``ib_fd`` and ``ib_ed``, and an NMOS mirror sinks
``ibp``. An inverter on the core's NMOS gate fires a weak rvt kicker, gated by ``en``, until
the core runs. With ``en`` low, a PMOS pulls the core's PMOS gate to ``vdd`` and an NMOS
opens the level ladder (4, 3, 3 and 3.7 kOhm, 50 uA at tt).

The bench ``tb_bias`` raises ``en`` at 20 ns from a 100 Ohm source, loads every current
output with a diode like its receiver's (``ib_tia`` with a ``tia``), and takes ``gm_us``
from that ``tia``. ``gm_r10k`` is that gm times a 10 kOhm resistor scaled by ``rfac``.

.. list-table:: ``tb_bias``
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - ``ibn_ua``
     - 10.04
     - 10.41
     - 12.29
   * - ``ibp_ua``
     - 8.89
     - 9.76
     - 12.42
   * - ``ib_tia_ua``, ``ib_fd_ua``, ``ib_ed_ua``
     - 9.93
     - 10.31
     - 12.17
   * - ``vlo_v``, ``vmid_v``, ``vhi_v``
     - 0.195, 0.336, 0.477
     - 0.201, 0.351, 0.500
     - 0.208, 0.366, 0.524
   * - ``startup_ns`` (to 5 uA)
     - 0.11
     - 0.10
     - 0.08
   * - ``ioff_na`` (``en`` low)
     - 32
     - 210
     - 3920
   * - ``power_uw``
     - 79.5
     - 79.7
     - 88.9
   * - ``gm_us`` on ``ib_tia``
     - 197
     - 189
     - 191
   * - ``gm_r10k``
     - 1.57
     - 1.89
     - 2.29

Loop gain over corners
----------------------

The core's current follows the absolute temperature over the resistor, while the pair's
gm at a fixed current falls only by 15 % from -40 to 125 C (197 to 167 uS in ``tb_tia``).
gm times R therefore spreads by 1.46 from ss_cold to ff_hot. Kpd is proportional to the
tail current times the 7 kOhm load, so with the bias's own currents it also rises with
temperature. Scaled by the bias currents above (``(ibn + ibp)/20 uA``), Kpd is about 0.118,
0.163 and 0.246 V/rad at ss_cold, tt and ff_hot. This is a scaling of the two benches, not
a joint run. The product Kpd·gm·R then spreads by about 3, against the 1.25 that the plan
gives Kpd and gm·R1 together.

When you place the loop filter, use Kpd = 0.163 V/rad and gm = 189 uS at tt. The spread
must be closed before the corner rows of the model can pass. Two changes would do it: a bias
current that is constant over temperature and inversely proportional to the resistor (a
PTAT core plus a Vgs/R branch), which holds Kpd, and the plan's gain select on the
transconductor for what remains of gm·R.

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

- The loop-gain spread over corners, as described above.
- ``ibp`` falls to 8.9 uA at ss_cold while ``ibn`` stays at 10.0 uA, which moves the
  complementary tail by -11 % and uses about one trim step.
- ``tia`` has 23 FinFETs against about 20.
- The ladder's source resistance is 2.9 to 3.5 kOhm at tt, which adds about 35 ns of time
  constant to a 10 pF hold step beyond the figures above (the bench uses ideal levels).
- With ``en`` low, ``bias`` leaks 3.9 uA at ff_hot, mostly through its wide slvt devices.
- A closed-loop deck may need the same convergence options as the benches.
