Jitter estimate
===============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
synthesiser's random jitter is never read from a run. It is a model estimate, built from the
ring's impulse sensitivity function (ISF), from ``.noise`` of every block at its operating
points, and from the loop's transfer at the corner being judged. Every figure on this page is
such an estimate with schematic inputs, and none of it is the jitter of a noiseless run.

The model bench makes the estimate at every corner, after it has measured the loop, so each
corner's figure uses that corner's own ring, detector, transconductor and filter:

.. code-block:: sh

   python3 -m kasro.bench model --corner ss_hot

The code is in ``kasro/noise.py`` (the runs and their readers) and ``kasro/jitter.py`` (the ISF
reader, the shaping by the loop and the integrator). The runs go into ``jitter/`` under the
model bench's run folder.

The first ring, whose starvers took their gates from unfiltered mirror lines, missed the 4.0 ps
row and the -156 dB FoM row at every corner (Results). The ring in the tree is the repaired
ring, with filtered lines and a tuning path of its own, and it meets both at every corner. With
its bypass copy taken out (commit 121d946) the model bench gave 1.20, 1.45, 1.09, 1.08 and 1.30
ps and FoMs of -160.5, -160.4, -162.5, -160.8 and -158.5 dB at tt, ss_hot, ss_cold, ff_cold and
ff_hot, within 0.01 ps and 0.2 dB of the table below.

How the estimate is made
------------------------

**Impulse sensitivity.** The ring runs free in its 8 GHz band, held at the lock point that the
model bench found, with the bias block's ``ibr`` stage and the ring bench's loads (the TSPC
divider, 1 fF for the output buffer and 2 fF for the retimer clock). One transient per stage
node puts 20 charge kicks of 2 fC (a triangle 2 ps wide, under 2 % of the node's charge swing)
into that node, one every 5 cycles, and steps each kick 1/20 of a cycle later than the last.
The output edges of the kicked run are compared with those of an unkicked run, and each kick's
phase step is the change of the settled time shift across it, read from the edges 3 to 5 cycles
after it. A run at half the charge checks that the response is linear. All runs use 1 ps steps.

The ISF is kept in rad/C. Gamma is printed normalised to qmax, which is taken as the ring's mean
supply current times the period over the three stages (122.8 fC at tt on the first ring and
133.4 fC on the repaired one).

**Stage devices.** At 24 points of one cycle the three stage nodes are forced to their voltages
from the unkicked run, and the bias lines to their mean, by voltage sources. The operating
point of each point starts from the transient's voltages inside the stages. ``.noise`` at
1 MHz then reads the noise current into each forced node through a current-controlled voltage
source, device by device, split into its white part and its 1/f part. For each node and device
the white density is weighted by the square of the ISF over the cycle, and the square root of
the 1/f coefficient by the ISF itself, so a device's flicker enters through the mean of its
own cyclostationary ISF. The devices are listed by role (starvers, inverters, loads, banks).

**Bias lines.** The gate lines of the stages carry the noise of the mirrors and of the bias
block. They are read from the netlist as the stage ports that are neither the stage's input and
output, its band bits and supplies, nor a control input (``vt``, ``vtr``, ``en``, ``hold``). The
first ring had two (``ibr`` for the PMOS starvers, ``nb`` for the NMOS starvers), and the
repaired ring has four (``pb``, ``nbf``, and the tuning path's ``ivt`` and ``nvd``). The ring's
frequency gain to each line comes from two held runs of a copy of the ring whose stages see
that line through a DC source of +5 mV and then -5 mV, so the offset reaches the gates at once
and moves no other line. A noiseless behavioural source then sums the gains times the line
voltages, and ``.noise`` of that sum at the DC operating point, with the whole bias block and
the stage nodes forced, gives each device's frequency noise from 1 kHz to 1 GHz. Every mirror
device, the tuning and centring devices, the line filters' resistors and every device and
resistor of the bias block is a separate source, the 500 kΩ resistor on ``ibr``'s gate of the
first bias block included.

**In-loop sources.** The detector with its switches held, its transconductor and the whole bias
block are run by ``.noise`` as the model bench's pole deck wires them, and the noise current
into ``vc`` is referred to the reference phase through gm·Kpd. Holding the switches lets the
tails' flicker reach ``vc`` unchopped, so that share is an upper bound. R1 and R3 are computed from the filter's values as wired. R1 enters
as its noise current through C1, referred the same way, and R3 as its noise voltage on ``vt``
through C3 and the ring's gain.

**Centring path.** ``.noise`` of ``track`` alone, with ``vt`` and ``vmid`` at ``vdd``/2,
``hold`` low and ``vtr`` held at mid-range, gives its noise current into ``vtr``. That current
integrates on the path's capacitor (the C that the model bench measures) and moves the ring
through its ``vtr`` gain, so it enters as a source of the ring. The tracking loop's own
suppression below its bandwidth of about 10 kHz is left out, which can only raise the share.

**Sources not simulated.** refiq with its input, and the divider and retimer, enter at their
lines of the architecture's jitter budget (0.6 and 0.3 ps), and the printed breakdown marks
each of them "budget, not simulated".

**Loop and integration.** The ring's sources reach the output through 1 - H and the in-loop
sources through N·H, with H from the sampled model at the corner's parameters. The bench does
this at the five lock points of the 8 GHz band and both reference amplitudes, integrates each
source from 10 kHz to 100 MHz at 8 GHz, adds the shares as a root sum of squares, and keeps the
worst lock point.

Flicker noise
-------------

The ASAP7 cards set no noise parameter, so every flicker figure rests on BSIM-CMG's defaults.
``showmod`` in ngspice reads NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, EF = 1 and
EM = 4.1e7 for both NMOS and PMOS cards, with TNOIMOD = 0, and ``.noise`` lists a 1/f part for
every FinFET, so the flicker model is on.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - ``jitter_est_ps``
     - rms jitter from 10 kHz to 100 MHz at 8 GHz, the worst of the 10 lock points
       (rows ``jitter``, at most 4.0 ps, and ``jitter_stretch``, 3.5 ps)
   * - ``ring_fom_db``
     - FoM of the free ring at 10 MHz from 8 GHz with the ring's own supply power, from the
       stage devices, the lines and the bias block (own row ``ring_fom``, at most -156 dB)
   * - ``ring_l1m_dbc``, ``ring_l10m_dbc``
     - L(1 MHz) and L(10 MHz) of the free ring
   * - ``ring_flicker_corner_hz``
     - Lowest offset at which the ring's 1/f part falls to the rest of its noise
   * - ``ring_stage_fom_db``, ``ring_stage_flicker_corner_hz``
     - The same for the stage devices alone, which is what the ring reaches once its lines
       are quiet
   * - ``ring_isf_half_charge_ratio``
     - rms of the ISF read with 1 fC kicks over that read with 2 fC, at the same phases
   * - ``ring_isf_NODE_gamma_rms``, ``ring_isf_NODE_gamma_dc``
     - Gamma_rms and Gamma_dc of each stage node
   * - ``jitter_cpu_minutes``
     - CPU-minutes of the estimate's runs

The bench also prints every source's share in ps and in percent of the variance, largest first,
and writes ``phase_noise.csv`` with L(f) of each source at the output.

Checks of the method
--------------------

The ISF read with 1 fC kicks has 0.982 to 0.997 of the rms of the one read with 2 fC, at the
same phases, at every corner and on both rings, so the kicks lie in the linear range. Two
checks were run by hand on the first ring at tt, with the code of commit f0f67f3, and are not
part of the bench. Node ``n1`` read with 0.5 ps steps in place of 1 ps gave Gamma_rms 1.521
against 1.523 and Gamma_dc -0.533 against -0.529. The line gains from the probe copy of the
ring (-14.82 and +66.80 GHz/V for ``ibr`` and ``nb``) agree within 0.1 % with those of the
first method, which pushed a DC current into each line and solved for both gains from the
measured line voltages (-14.81 and +66.85 GHz/V).

Results
-------

These are model estimates with schematic inputs, from ``python3 -m kasro.bench model --corner C``.
Each cell gives the figure on the first ring and then on the repaired ring. The first ring fed
its starvers from unfiltered mirror lines, and ``bias`` filtered ``ibr``'s gate with 500 kΩ and
1 pF. The repaired ring filters both lines with 20 kΩ and a few hundred pF, feeds ``vt`` to the
stages through a path of its own, and takes ``ibr`` unfiltered. On the first ring tt and ss_hot
ran at commit fd77dce, and ss_cold, ff_cold and ff_hot ran the code of commit f0f67f3, which
differs only in how the line gains are read. On the repaired ring every corner ran at commit
7148b8a, where ``track``'s own ``.noise`` replaced its budget line of 0.4 ps.

.. list-table:: Ring and jitter figures by corner, first ring / repaired ring
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``jitter_est_ps`` (limit 4.0)
     - 7.42 / 1.20
     - 7.70 / 1.45
     - 7.21 / 1.09
     - 7.47 / 1.08
     - 7.82 / 1.29
   * - ``ring_fom_db`` (limit -156)
     - -145.7 / -160.5
     - -148.4 / -160.6
     - -148.1 / -162.5
     - -143.2 / -160.8
     - -143.9 / -158.5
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
   * - 1/f³ corner of the ring (kHz)
     - 4.8 / 50
     - 6.2 / 57
     - 10.7 / 116
     - 3.8 / 42
     - 2.2 / 18.6
   * - Stage devices alone, FoM (dB)
     - -162.0 / -161.3
     - -161.8 / -161.2
     - -164.1 / -163.3
     - -162.1 / -161.5
     - -159.9 / -159.2
   * - Stage devices alone, 1/f³ corner (kHz)
     - 67 / 57
     - 54 / 47
     - 138 / 120
     - 80 / 65
     - 28 / 24
   * - Ring power (mW)
     - 2.07 / 2.24
     - 1.56 / 1.68
     - 1.66 / 1.84
     - 2.98 / 3.05
     - 2.88 / 3.19
   * - Gamma_rms at ``n1``
     - 1.52 / 1.70
     - 1.54 / 1.70
     - 1.39 / 1.56
     - 1.54 / 1.66
     - 1.72 / 1.91
   * - Gamma_dc at ``n1``
     - -0.53 / -0.56
     - -0.42 / -0.44
     - -0.49 / -0.53
     - -0.61 / -0.60
     - -0.53 / -0.54
   * - Half-charge ISF ratio
     - 0.987 / 0.983
     - 0.987 / 0.985
     - 0.989 / 0.987
     - 0.997 / 0.982
     - 0.986 / 0.984
   * - Smallest bandwidth at 8 GHz (MHz)
     - 12.6 / 13.9
     - 8.6 / 10.1
     - 10.5 / 12.2
     - 14.0 / 15.0
     - 11.9 / 12.3
   * - CPU-minutes of the estimate
     - 2.41 / 3.31
     - 2.42 / 3.58
     - 2.50 / 3.29
     - 2.36 / 3.14
     - 1.93 / 3.58
   * - CPU-minutes of the whole model bench
     - 4.20 / 5.57
     - 3.76 / 5.73
     - 4.54 / 5.23
     - 4.52 / 5.23
     - 3.64 / 6.23


On the first ring every corner misses the 4.0 ps row and the -156 dB FoM row, and the worst is
ff_hot at 7.82 ps. On the repaired ring every corner meets both, with the jitter at 1.08 to
1.45 ps and the FoM at -158.5 to -162.5 dB, and the worst is ss_hot, where the loop is slowest.
The stretch row of 3.5 ps is met as well. The stage devices alone give a FoM of -159 to -164 dB
on both rings, so the repair has taken the ring from a noise set by its bias to one set by its
stages. The repaired ring's 1/f³ corner moves up to 19 to 116 kHz because the lines' white noise
that hid it is gone.

The table below groups the printed shares at the worst corner of each ring and at tt (ps rms at
the output, added as a root sum of squares).

.. list-table:: Shares by group, first ring / repaired ring
   :header-rows: 1

   * - Group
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
   * - ``track`` (a budget line on the first ring)
     - 0.40 / 0.04
     - 0.40 / 0.04
   * - Budget lines, not simulated (refiq 0.6, divider and retimer 0.3)
     - 0.67 / 0.67
     - 0.67 / 0.67
   * - Total
     - 7.42 / 1.20
     - 7.82 / 1.45

On the first ring the largest source was the 500 kΩ resistor on ``ibr``'s gate, whose noise
below its 318 kHz corner reaches the output between about 0.2 and 3 MHz, where the loop removes
only part of it. Next came the mirror diodes of the two lines. On the repaired ring the largest
simulated sources are the stage NMOS starvers (0.66 ps at ss_hot) and the bias currents into the
detector and TIA (0.50 ps), whose flicker rises below 100 kHz. That share holds the detector's
switches still, so it is an upper bound. The two budget lines, which were not simulated, make
up 22 % of the variance at ss_hot, and ``track`` adds only 0.04 ps.

The plots show L(f) at the output by source at the worst corner of each ring.

.. image:: plots/phase_noise_ff_hot.png

.. image:: plots/phase_noise_ss_hot_repaired.png

You regenerate a plot from the bench's table, for example

.. code-block:: sh

   python3 doc/plots/phase_noise.py build/runs/model/ss_hot/jitter/phase_noise.csv \
       doc/plots/phase_noise_ss_hot_repaired.png --title "ss_hot, repaired ring: model estimate with schematic inputs"

The estimate adds 1.9 to 2.5 CPU-minutes a corner to the model bench on the first ring and 3.1
to 3.6 on the repaired ring, whose four lines need eight held runs. The whole model bench took
3.6 to 6.2 CPU-minutes a corner, against the 30 minutes that the configuration allows it, while
runs on other cores shared the machine.

Design issues
-------------

Each issue below was met while the estimate and its runs were built, and the fix is in the
files.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Issue
     - Cause
     - Fix
   * - The first search for the bias lines found only ``nb``.
     - ``ibr`` is a port of the ring, and every port was taken for a control input.
     - Only ``vt``, ``vtr``, ``en`` and ``hold`` count as controls, so ``ibr`` is a line.
   * - The second ``.noise`` of a control block stopped with "no such plot named noise3".
     - A one-point ``.noise`` makes one plot, not two, so the plot numbers did not follow
       the count of analyses.
     - Each analysis is written and destroyed, so the next one is ``noise1`` again.
   * - Kicks at 2 fC and 1 fC read up to 29 % of the peak apart.
     - The kicks' phase steps add up over a run, so the two runs sample the ISF at phases up
       to 3 % of a cycle apart, where the ISF is steep.
     - The half-charge ISF is interpolated to the full run's phases before the two are compared.
   * - At ss_hot one cycle point gave 1e5 ps from the stage PMOS inverters.
     - Its operating point, started from the previous point's solution, settled with
       7.1e6 A in a forcing source and a stage's inner node on the wrong side of its output.
     - Every point runs in its own deck, with ``.nodeset`` at the transient's voltages inside
       the stages, and a point whose forcing current exceeds 20 times the ring's supply
       current stops the estimate.
   * - On the filtered lines of the repaired ring a DC current pushed into a line would take
       microseconds to settle, far longer than a held run.
     - The line capacitors hold the gate lines, which is their purpose.
     - The gains come from a copy of the ring whose stages see each line through a DC offset
       source, so the offset reaches the gates at once.
   * - The first ring's estimate missed the 4.0 ps row at every corner (7.21 to 7.82 ps) and
       its FoM the -156 dB row (-143.2 to -148.4 dB).
     - ``bias``'s 500 kΩ and 1 pF on ``ibr``'s gate, and the unfiltered mirror lines of current
       gain 12 and 35, set the ring's noise, while its stages alone reach -160 to -164 dB.
     - The ring's lines are filtered with 20 kΩ and a few hundred pF, ``vt`` has a path of its
       own, and ``ibr`` is unfiltered (Ring oscillator, section Line filters). The estimate
       then reads 1.08 to 1.45 ps and -158.5 to -162.5 dB.
