KASRO datasheet
===============

KASRO is an integer-N clock synthesiser IP that clocks the sampler of a high-speed ADC. It
multiplies a 250 MHz sine reference by 24, 28 or 32 to 6.0, 7.0 or 8.0 GHz, and drives
complementary clocks into 30 fF. A three-stage current-starved ring with a 5-bit capacitor bank
is locked by a ripple-compensation phase detector, a transconductor and a series-RC filter with
a third pole. Control logic on the reference clock picks the band, acquires, trims the
detector's ripple and watches the lock. The design is pre-layout, on the ASAP7 predictive models
at 0.7 V.

Every figure on this page names its source: the sampled loop model with inputs measured on the
schematic at that corner (model), a schematic simulation (schematic), or a simulation with the
ring and dividers on behavioural views fitted at that corner (behavioural). The model rows,
the whole-deck loop rows and the divider rows come from hand runs of those benches at each
corner on commit 5ec886a (the divider at ss_cold and ff_cold on commit f82371c, the same
circuits), which carries the present detector and transconductor. Unless a row
says otherwise, the other figures come from the whole CI run of commit 76906d6 (``signoff
run`` at the five corners of the limits file), on blocks that those benches share with the
present design.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Range
   * - Supply ``vdd``
     - 0.665 to 0.735 V, one rail
   * - Junction temperature
     - -40 to 125 °C
   * - Process
     - typical, slow and fast corners of the kit, with resistors and capacitors 20 % either way
   * - Reference
     - 250 MHz sine, 0.2 to 0.7 V peak to peak from a 50 Ohm source
   * - Output load
     - 30 fF on each of ``ckp`` and ``ckn``

The reference must be a sine, because the RC-CR splitter in ``refiq`` gives exact quadrature
only for a sine. A square reference needs an external low-pass filter that puts its third
harmonic 40 dB down.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Dir
     - Function
   * - ``ref``
     - in
     - Reference input, AC-coupled and self-biased
   * - ``en``
     - in
     - Enable of the analog blocks; ``clk`` runs while it is low
   * - ``hold``, ``hsel0``, ``hsel1``
     - in
     - Filter hold and the level it holds ``vc`` at (``vlo``, ``vmid``, ``vhi``)
   * - ``nsel0``, ``nsel1``
     - in
     - Divider ratio: 24, 28 or 32
   * - ``band0`` to ``band4``
     - in
     - Ring band, 0 fastest
   * - ``trim0`` to ``trim3``
     - in
     - Thermometer trim of the detector's complementary tail, ``0011`` untrimmed
   * - ``fd_en``, ``ed_en``
     - in
     - Frequency detector and envelope detector enables
   * - ``dac0`` to ``dac3``, ``q_clk``
     - in
     - Quantizer ladder code and strobe
   * - ``ckp``, ``ckn``
     - out
     - Complementary output clocks
   * - ``clk``
     - out
     - Reference clock for the logic, 250 MHz
   * - ``divi``
     - out
     - Retimed feedback clock (the logic's ``fb_clk``)
   * - ``beat``
     - out
     - Beat note of the frequency detector
   * - ``qout``
     - out
     - Quantizer output
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

The control pins are driven by ``kasro_ctrl`` (``doc/logic.rst`` gives its registers and state
sequence). You write ``CTRL`` with ``en`` set and the ratio you want, and the logic raises
``locked`` once the loop has locked and the ripple trim is done.

Characteristics
---------------

The limits are the specification's. The five corners are typical (tt, 0.7 V, 27 °C), slow at
125 °C and at -40 °C (ss_hot, ss_cold, 0.665 V), and fast at -40 °C and at 125 °C (ff_cold,
ff_hot, 0.735 V). At the four extreme corners the resistors and capacitors take the four
pairings of a 20 % spread either way (ss_hot both high, ss_cold resistors low and capacitors
high, ff_cold both low, ff_hot resistors high and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 9 19

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Lowest frequency, band 31 (GHz)
     - at most 6.0
     - 4.47
     - 4.37
     - 4.86
     - 4.55
     - 4.20
     - schematic
   * - Highest frequency, band 0 (GHz)
     - at least 8.0
     - 9.96
     - 9.27
     - 10.59
     - 10.57
     - 9.46
     - schematic
   * - Smallest overlap of adjacent bands (%)
     - at least 10
     - 61.1
     - 59.2
     - 68.6
     - 58.8
     - 49.0
     - schematic
   * - Closed-loop bandwidth, lowest (MHz)
     - at least 8
     - 15.45
     - 12.68
     - 15.19
     - 15.69
     - 13.69
     - model
   * - Closed-loop bandwidth, highest (MHz)
     - at most 20
     - 16.53
     - 14.40
     - 18.27
     - 16.93
     - 14.37
     - model
   * - Peaking (dB)
     - at most 2
     - 0.92
     - 0.80
     - 0.95
     - 1.24
     - 1.01
     - model
   * - Integrated jitter, 10 kHz to 100 MHz at 8 GHz (ps rms)
     - at most 4
     - 1.26
     - 1.41
     - 1.14
     - 1.13
     - 1.36
     - model estimate
   * - Lock from enable, calibration included (µs)
     - at most 30
     - 24.87
     - 23.33
     - 23.33
     - 23.33
     - 23.33
     - model with the RTL
   * - Locks at 8 GHz from a 10 degree phase step
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - schematic, whole deck
   * - Model against the loop, phase step (% of the step)
     - at most 20
     - 7.50
     - 4.79
     - 7.90
     - 14.81
     - 8.42
     - schematic, whole deck
   * - Supply power, locked at 8 GHz (mW)
     - at most 20 at tt
     - 2.76
     - 2.15
     - 2.30
     - 3.67
     - 3.70
     - schematic
   * - Divider I/Q error, untrimmed, mean plus 3 sigma over 32 seeds (degrees)
     - at most 2
     - 0.451
     - 0.637
     - 0.553
     - 0.323
     - 0.390
     - schematic
   * - Retimer setup and hold margin, N = 24, 28 and 32 (ps)
     - at least 20
     - 34.1
     - 43.2
     - 38.5
     - 26.4
     - 31.4
     - schematic
   * - Reference clock to the logic with ``en`` low (MHz)
     - 249 to 251
     - 250.08
     - 250.09
     - 250.08
     - 250.06
     - 250.08
     - schematic

The bandwidth and peaking are the extremes over N = 24, 28 and 32, the band chosen for each,
and lock points across the middle 60 % of the band. The whole transistor deck locks at every
corner from the phase step. Its error drifts -0.063 to 0.051 degree over the last 20 reference
cycles, against 0.1, and the ring counts 32 in each of them. The logic's flow closes with 1.141 ns of
setup slack and 0.018 ns of hold slack at the worse of the kit's slow and fast library corners
with a 5 % derate, and no routing violation.

``plots/ring_tuning_tt.png`` shows the 32 bands at tt against ``vt``, with the control window
shaded, and ``plots/lock_tt.png`` the phase error of the tt whole-deck run after the step,
with the model's response from the same start.

Estimates and figures outside the sign-off run
----------------------------------------------

The rms jitter (at most 4 ps, 10 kHz to 100 MHz at 8 GHz) is a model estimate from the ring's
impulse sensitivity and the ``.noise`` of each block, shaped by the loop at each corner
(``doc/jitter.rst``). It is 1.13 to 1.41 ps, worst at ss_hot, where the loop is slowest.
``refiq`` and the divider enter it from their budget lines, not from simulation.
``plots/phase_noise_ss_hot_repaired.png`` shows the phase noise by source at ss_hot, and
``plots/phase_noise_ff_hot.png`` that of the ring before its bias lines were filtered, which
gave 7.2 to 7.8 ps.

The reference spur after the ripple trim (at most -35 dBc) is simulated by hand, not in the
sign-off run: -59.57 dBc at tt, -66.50 at ss_hot, -56.47 at ss_cold and -45.24 at ff_cold
over four mismatch seeds at 0.2 and 0.7 V, and -60.21 at ff_hot over the six cases before the
bench stopped in seed 404, whose envelope reading did not settle (schematic, ``spur`` bench,
commit 5ec886a, ff_hot on commit f82371c). At ff_cold one seed's calibration reads every code
equal and keeps the untrimmed code, so the sideband at twice the reference misses the
project's own -55 dBc there. The reference is taken as noiseless in the jitter estimate, and a square
reference clock needs an external low-pass filter to give the sine that ``refiq`` expects.
``signoff/pending`` lists every open item with its reason.

Loop gain over the corners
--------------------------

The loop gain Kpd·gm·R1·Kvco/N stays within 0.96 to 1.19 of the value that the filter was
placed for at the five corners. The resistors and capacitors may also sit 20 % low with slow,
hot transistors at 0.665 V, a pairing that the five corners leave out. There the detector's
tails and the transconductor run at their highest currents for the least headroom, the loop
gain falls to 0.78, and the bandwidth is 8.75 MHz against 8 with 1.68 dB of peaking against 2
(model bench at the range crossing ``ss_hot_rc_low`` in ``make crossings``, commit f82371c). ``doc/crossings.rst``
gives every row at the four range crossings, and ``doc/detector.rst`` every factor.

Changes from the published design
---------------------------------

The phase detector follows the ripple-compensation detector of *An 88.5 fs rms Integrated
Jitter and -76.2 dBc Reference Spur mmW PLL Utilizing a Ripple Compensation Phase/Frequency
Detector* (Liang et al., IEEE Transactions on Circuits and Systems I, 2024, section III). That
design is an LC loop at 32.7 to 39.4 GHz in 22 nm bulk CMOS. KASRO keeps its detector and
changes the rest for a ring loop on a 0.7 V FinFET kit.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Part
     - Published design
     - KASRO, and why
   * - Oscillator
     - LC tank with a coarse capacitor bank
     - A three-stage current-starved ring with a 5-bit bank of switched FinFET capacitors on
       each stage. The kit has no inductor, and the bands cover the ring's wide spread over
       process and temperature.
   * - Prescalers
     - Miller and injection-locked dividers at the oscillator's rate
     - A TSPC divide-by-2, a static divide-by-6 to 8 and a master-slave divide-by-2. At 8 GHz
       a FinFET TSPC stage is fast enough, and needs neither an inductor nor a locking range.
   * - Supply
     - Separate supplies for the blocks
     - One 0.7 V rail. It squeezes the transconductor and the detector's common-mode range,
       so the transconductor's gm is held by a servo to a resistor of the filter's kind.
   * - Centring
     - None needed, the tank's drift is small
     - A slow centring path (``track``) moves the ring's fixed current so that ``vt`` returns
       to mid-range, because a ring band drifts more over temperature than a band is wide.

A ring gains most from the wide bandwidth that ripple compensation permits. A ring's phase
noise is far higher than a tank's, so the loop must suppress it over a wide bandwidth, and a
wide bandwidth lets more of the detector's ripple through to the tuning voltage, which would
raise the reference spur. The complementary mixer cancels that ripple at its source, so the
loop can be placed at 8 to 20 MHz (a twelfth to a thirtieth of the reference) without a
spur penalty that a plain mixer would bring.
