Ring oscillator
===============

The ring is three current-starved inverters in a loop. Each stage output carries a fixed
FinFET load and a 5-bit binary bank of switched FinFET capacitors, and one inverter buffers
the third stage onto ``ck``. A shared bias generator sets the starving current as a fixed
share plus a share controlled by ``vt``, and mirrors it into a PMOS starver above and an NMOS
starver below every stage. At tt the ring covers 4.81 to 10.44 GHz over the 32 bands, and band
8 holds 8 GHz at ``vt`` = 0.33 V with a gain of 1.78 GHz/V, and the ring draws 2.9 mW there.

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
     - Tuning voltage from the loop filter. It drives two gates only, so it sees no DC load.
   * - ``en``
     - in
     - High enables the ring. Low stops it and its current.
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
0.50 V. The mirror input current is the sum of a large fixed share from a FinFET with its gate on
``en`` and a smaller share controlled by ``vt``. The controlled share comes from an lvt NMOS,
whose current rises with ``vt``, and an rvt PMOS from ``vdd`` into the mirror node, whose current
falls with ``vt``. The NMOS turns on across the window as the PMOS turns off, so their summed
transconductance stays nearly flat, and the local gain of the 8 GHz band varies by 1.26 times
inside the window at tt. A large slvt diode keeps the mirror node high, so both control
devices stay in saturation.

Each band tunes by about 6.7 % across the window at tt, and the bank's largest step (band 0 to
band 1) is 3.1 %. Adjacent bands therefore overlap by at least 49 % of the narrower span at every
corner, well above the 25 % aimed for.

A bank element is an NMOS capacitor with its gate on the stage output and its channel returned
to ``vss`` through a band switch. With the switch off, the channel floats and the element adds
only about a sixth of its on-state load. Because the bank is made of FinFETs, it follows the
transistor corner and not ``cfac``, and the ring holds no ideal capacitor besides the wire loads.

When ``en`` is low, a PMOS clamp pulls the mirror node to ``vdd`` and an NMOS clamp, driven
through a small inverter, pulls the NMOS starver gates to ``vss``. No stage conducts, and a
small PMOS parks the third stage output high so that the buffer draws no current. The ring restarts from this state when ``en``
rises, so a bench needs no initial condition. The supply current with ``en`` low is about
0.15 µA at tt.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Device
     - Size
     - Reason
   * - Fixed share (``Nfix``)
     - lvt, 36 fins, 40 nm
     - Carries most of the mirror current and, with the stage ratios, puts 8 GHz in band 8 at tt
   * - Control pair (``Nvn``, ``Nvp``)
     - lvt NMOS 6 fins, rvt PMOS 8 fins, 40 nm
     - Nearly flat summed transconductance over 0.20 to 0.50 V, and about 6.7 % of tuning per
       band
   * - Mirror diode (``Ndio``)
     - slvt, 288 fins, 40 nm
     - A low diode drop keeps the mirror node high
   * - Stage starvers (``Npst``, ``Nnst``)
     - slvt PMOS 960 fins, lvt NMOS 640 fins, 40 nm
     - 3.3 times the mirror input. The longer channel lowers flicker noise.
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
     - 13 to 16 ps edges (20 to 80 %) into the clock loads at tt

The ring holds 59 FinFET instances.

Results
-------

The figures below come from ``python3 -m kasro.bench ring --corner CORNER``. The bench sweeps
each band from 0.10 to 0.60 V with a 4 ns ramp up and a 4 ns ramp back down, with ``ck``
loaded by the TSPC divider, 1 fF for the output buffer and 2 fF for the retimer. It measures
the frequency over pairs of cycles, because the divider load makes alternate periods differ
by about 1 %. Each band's curve is the mean of a fit to the up ramp and a fit to the down
ramp, which cancels the lag of the bias lines (up to 0.32 % on one ramp). A run held at the
8 GHz point of the chosen band checks the mean within 0.2 %. The curves are written to
``ring_curves.csv`` in the run folder.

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
     - 4.81
     - 4.13
     - 4.48
     - 5.33
     - 4.95
   * - Highest frequency (GHz)
     - 10.45
     - 8.67
     - 9.45
     - 12.13
     - 11.04
   * - Smallest overlap (%)
     - 52.3
     - 51.5
     - 49.0
     - 54.5
     - 52.7
   * - 8 GHz band
     - 8
     - 2
     - 5
     - 13
     - 10
   * - vt at 8 GHz (V)
     - 0.333
     - 0.388
     - 0.397
     - 0.320
     - 0.367
   * - Kvco at 8 GHz (GHz/V)
     - 1.78
     - 1.61
     - 1.57
     - 2.08
     - 1.91
   * - Kvco spread in window
     - 1.26
     - 1.15
     - 1.33
     - 1.55
     - 1.32
   * - Power at 8 GHz (mW)
     - 2.90
     - 1.94
     - 2.02
     - 4.48
     - 4.33
   * - One-ramp lag (%)
     - 0.32
     - 0.24
     - 0.28
     - 0.28
     - 0.22
   * - Mean against held point (%)
     - +0.08
     - +0.03
     - +0.11
     - +0.04
     - -0.00
   * - CPU-minutes
     - 4.37
     - 5.10
     - 7.19
     - 4.02
     - 6.57

CPU-minutes include every ngspice run and were measured while other runs shared the machine,
so they vary from 4.0 to 7.2 with the same 139,455 time steps. The Kvco spread exceeds the
1.3 aimed for at ss_cold, ff_cold and ff_hot.

The plain bench ``python3 -m kasro.bench tb_ring --corner tt`` steps band 8 through 0.30,
0.35 and 0.40 V and prints 8.03 GHz, 1.85 GHz/V and 2.91 mW at 0.35 V.

Behavioural view
----------------

``behav/ring.sp`` holds ``ring_behav`` with the same ports. It integrates the frequency into a
phase on a 1 F capacitor and shapes the phase into a rail-to-rail clock with 15 ps edges
through 100 Ω. The frequency is a cubic in ``vt`` for each band, with coefficients given as
``.param`` lines. The file carries the tt fit. The ring bench writes a corner's own fit to
``ring_behav_params.sp`` in its run folder, and you include that file after
``behav/ring.sp`` to use it.

.. list-table::
   :header-rows: 1
   :widths: 16 16 24 24 20

   * - Band
     - vt (V)
     - Transistor (GHz)
     - Behavioural (GHz)
     - Difference (%)
   * - 16
     - 0.20
     - 6.3927
     - 6.3939
     - +0.02
   * - 16
     - 0.35
     - 6.6256
     - 6.6265
     - +0.01
   * - 16
     - 0.50
     - 6.8336
     - 6.8353
     - +0.02
   * - 8
     - 0.20
     - 7.7488
     - 7.7511
     - +0.03
   * - 8
     - 0.35
     - 8.0268
     - 8.0299
     - +0.04
   * - 8
     - 0.50
     - 8.2751
     - 8.2794
     - +0.05

The check holds each point for 2.3 ns at tt with 1 ps steps and the same loads as the ring
bench. The behavioural edges measured 15.0 to 15.7 ps (20 to 80 %), and the output swings
from 0 to 0.70 V.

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
   * - The control transconductance fell at the top of the window.
     - A small lvt mirror diode let the mirror node sink to 0.25 to 0.3 V, which pushed the NMOS
       control device into triode. An slvt pair also gave a peaked sum.
     - A 288-fin slvt diode keeps the node higher. An lvt NMOS with an rvt PMOS gave a
       transconductance flat within 5 % at tt in a DC sweep.
   * - Band 0 ran 4.6 times faster than band 31.
     - The bank unit was too large against the node load.
     - A smaller unit and a fixed FinFET load set the unit to about 3.2 % of the band-0 load.
   * - The first sized ring drew 0.4 mW at tt.
     - Too little current and capacitance for the jitter budget.
     - The stages were scaled 16 times and the bias generator 4 times, for 2.9 mW at tt.
   * - Alternate periods differ by about 1 %.
     - The divider loads the buffer on alternate edges.
     - The bench measures frequency over pairs of cycles.
   * - At ss_hot, the fits of the fast bands wandered and the bench stopped because band 2 did
       not rise across the window.
     - The ramp began 0.3 ns after ``en``, before the bias lines had settled.
     - The ramp begins 0.6 ns after ``en``. The fit residual fell to about 0.01 %.
   * - One ramp reads up to 0.4 % low or high.
     - The bias lines settle with a time constant of about 0.1 ns.
     - The curve is the mean of the up and down ramps, checked against a held point.
   * - At ff_cold, every band run with 2.5 ps steps stopped with 'Timestep too small'.
     - Not found. Neither ``rshunt``, ``gmin`` nor ``chgtol`` cured it, and 2 ps steps did.
     - The bench runs 2 ps steps, and runs a band again at 1.6 ps if the solver gives up.
