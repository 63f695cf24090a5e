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
supply current times the period over the three stages (122.8 fC at tt).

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
present ring has two (``ibr`` for the PMOS starvers, ``nb`` for the NMOS starvers), and the
repaired ring four (``pb``, ``nbf``, and the tuning path's ``ivt`` and ``nvd``). The ring's
frequency gain to each line comes from two held runs of a copy of the ring whose stages see
that line through a DC source of +5 mV and then -5 mV, so the offset reaches the gates at once
and moves no other line. A noiseless behavioural source then sums the gains times the line
voltages, and ``.noise`` of that sum at the DC operating point, with the whole bias block and
the stage nodes forced, gives each device's frequency noise from 1 kHz to 1 GHz. Every mirror
device, the tuning and centring devices, the line filters' resistors and every device and
resistor of the bias block is a separate source, the 500 kΩ resistor on ``ibr``'s gate of the
present bias block included.

**In-loop sources.** The detector with its switches held, its transconductor and the whole bias
block are run by ``.noise`` as the model bench's pole deck wires them, and the noise current
into ``vc`` is referred to the reference phase through gm·Kpd. Holding the switches lets the
tails' flicker reach ``vc`` unchopped, so that share is an upper bound. R1 enters as its noise
current through C1, referred the same way, and R3 as its noise voltage on ``vt`` through C3 and
the ring's gain.

**Sources not simulated.** refiq with its input, the divider and retimer, and ``track`` enter
at their lines of the architecture's jitter budget (0.6, 0.3 and 0.4 ps, the last from the line
of filter resistors and bias), and the printed breakdown marks each of them "budget, not
simulated".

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

The ISF read with 1 fC kicks has 0.986 to 0.997 of the rms of the one read with 2 fC, at the
same phases, at every corner, so the kicks lie in the linear range. At tt, node ``n1`` read with
0.5 ps steps in place of 1 ps gave Gamma_rms 1.521 against 1.523 and Gamma_dc -0.533 against
-0.529. The line gains from the probe copy of the ring (-14.82 and +66.80 GHz/V for ``ibr``
and ``nb`` at tt) agree within 0.1 % with those of the first method, which pushed a DC current
into each line and solved for both gains from the measured line voltages (-14.81 and
+66.85 GHz/V). Both checks were run by hand at
commit f0f67f3 and are not part of the bench.

Results before the ring's repair
--------------------------------

These are model estimates with schematic inputs, from ``python3 -m kasro.bench model --corner C``
on the ring and bias block that have unfiltered mirror lines and the 500 kΩ, 1 pF filter on
``ibr``'s gate. tt and ss_hot ran at commit fd77dce, and ss_cold, ff_cold and ff_hot ran the
code of commit f0f67f3, which differs only in how the line gains are read.

.. list-table:: Ring and jitter figures by corner, present ring
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ``jitter_est_ps`` (limit 4.0)
     - 7.42
     - 7.70
     - 7.21
     - 7.47
     - 7.82
   * - ``ring_fom_db`` (limit -156)
     - -145.7
     - -148.4
     - -148.1
     - -143.2
     - -143.9
   * - L(1 MHz) (dBc/Hz)
     - -56.5
     - -60.5
     - -57.6
     - -53.7
     - -56.3
   * - L(10 MHz) (dBc/Hz)
     - -90.8
     - -92.2
     - -92.2
     - -89.9
     - -90.5
   * - 1/f³ corner of the ring (kHz)
     - 4.8
     - 6.2
     - 10.7
     - 3.8
     - 2.2
   * - Stage devices alone, FoM (dB)
     - -162.0
     - -161.8
     - -164.1
     - -162.1
     - -159.9
   * - Stage devices alone, 1/f³ corner (kHz)
     - 67
     - 54
     - 139
     - 80
     - 28
   * - Ring power (mW)
     - 2.07
     - 1.56
     - 1.66
     - 2.98
     - 2.88
   * - Gamma_rms and Gamma_dc at ``n1``
     - 1.52, -0.53
     - 1.54, -0.42
     - 1.39, -0.49
     - 1.54, -0.61
     - 1.72, -0.53
   * - Half-charge ISF ratio
     - 0.987
     - 0.987
     - 0.989
     - 0.997
     - 0.986
   * - Smallest bandwidth at 8 GHz (MHz)
     - 12.6
     - 8.6
     - 10.5
     - 14.0
     - 11.9
   * - CPU-minutes of the estimate
     - 2.41
     - 2.42
     - 2.50
     - 2.36
     - 1.93

The worst lock point sits at the bottom of the band's lock range at every corner but ss_hot,
where the loop is slowest at the top. The worst corner is ff_hot, at 7.82 ps, and every corner
misses the 4.0 ps row and the -156 dB FoM row. The table below groups the printed shares at tt
and at ff_hot (ps rms at the output, added as a root sum of squares).

.. list-table:: Shares by group, present ring
   :header-rows: 1

   * - Group
     - tt
     - ff_hot
   * - ``bias``'s 500 kΩ on ``ibr``'s gate
     - 6.23
     - 6.54
   * - Ring mirror devices (``Nndio``, ``Nmir``, ``Ndio``)
     - 3.37
     - 3.55
   * - Other line and bias devices (``Nro``, the core, ``Nvtr``, switches)
     - 1.84
     - 2.01
   * - Budget lines, not simulated (refiq 0.6, divider and retimer 0.3, ``track`` 0.4)
     - 0.78
     - 0.78
   * - Stage devices
     - 0.67
     - 0.73
   * - Detector, TIA and their bias
     - 0.54
     - 0.65
   * - Filter R1 and R3
     - 0.30
     - 0.32
   * - Total
     - 7.42
     - 7.82

The stage devices alone would give a FoM of -160 to -164 dB, which meets the -156 dB row with
room, so the ring's noise is set by its bias. The largest source is the 500 kΩ resistor on
``ibr``'s gate, whose noise below its 318 kHz corner reaches the output between about 0.2 and
3 MHz, where the loop removes only part of it. Next come the mirror diodes of the two lines.
The plot shows L(f) at the output by source at ff_hot.

.. image:: plots/phase_noise_ff_hot.png

You regenerate the plot from the bench's table with

.. code-block:: sh

   python3 doc/plots/phase_noise.py build/runs/model/ff_hot/jitter/phase_noise.csv \
       doc/plots/phase_noise_ff_hot.png --title "ff_hot, present ring: model estimate with schematic inputs"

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
