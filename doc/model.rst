Loop model
==========

The loop model (``kasro/model.py``) samples the synthesiser's loop at the reference edges
(250 MHz, T = 4 ns). The mixer detector averages the phase error over a reference period, so
the model takes the phase error at each reference edge and holds it for one period as the
detector's input. Between edges the loop is linear, and every state is a small deviation
from the lock point:

.. list-table:: States between reference edges
   :header-rows: 1

   * - State
     - Equation
     - Block
   * - ``vpd``
     - dvpd/dt = ωp (Kpd θe − vpd), with ωp = 2π·``pd_pole_hz``
     - ``rcpd`` with its load
   * - ``vc``
     - C2 dvc/dt = gm vpd − vc/rout − (vc − v1)/R1 − (vc − vt)/R3
     - ``tia`` into ``lpf``
   * - ``v1``
     - C1 dv1/dt = (vc − v1)/R1
     - ``lpf``, the zero
   * - ``vt``
     - C3 dvt/dt = (vc − vt)/R3
     - ``lpf``, the third pole
   * - ``vtr``
     - Ctr dvtr/dt = gtr (vt + Vd), with Vd = ``track_drive_v``
     - ``track``
   * - θ
     - dθ/dt = 2π (Kvco vt + Kvtr vtr)/N, in radians of the reference
     - ``ring`` and the divider

Written as dx/dt = A x + b θe, one period with θe held gives x[k+1] = Ad x[k] + bd θe[k],
where the matrix exponential of [[A, b], [0, 0]] T is [[Ad, bd], [0, 1]]. The loop closes at
the edges with θe[k] = θref[k] − θ[k], so the closed loop is x[k+1] = Acl x[k] + bd θref[k]
with Acl = Ad − bd c, and H(z) = c (zI − Acl)⁻¹ bd, where c picks θ. A state whose part is
absent is dropped. An infinite detector pole feeds Kpd θe straight into ``vc``, C1 = 0 removes
the zero branch, C3 = 0 ties ``vt`` to ``vc``, and Kvtr = 0 removes the centring path.

A positive phase error means the feedback edge is late, as in the ``loop`` bench. It raises
``vt`` and speeds the ring up.

``track`` integrates ``vt`` - ``vmid`` less its own offset, and the lock point seldom sits at
``vmid`` (30 mV above it at ss_cold, 57 mV at ss_hot). That constant part, Vd, is the only
input besides θe. It ramps ``vtr`` at gtr Vd/Ctr, so the filter must ramp ``vt`` against it, and
the loop holds a phase error of about -(C1 + C2 + C3) (Kvtr/Kvco) gtr Vd / (Ctr Kpd gm) for the
thousands of cycles that ``track`` takes to centre ``vt``. Vd is discretised like θe, as a
column ed of the same matrix exponential, and only the step response carries it: the
bandwidth, peaking and modes come from Acl and do not depend on it. The ``loop`` bench sets Vd
from the lock point it presets, so its run is sized and compared with the drive included.

Using the model
---------------

You build a ``LoopParams`` from measured figures, with the filter values already scaled by
``rfac`` and ``cfac``, and pass it to ``SampledLoop``.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``SampledLoop(params).closed_loop(f)``
     - H on the unit circle at the frequencies f (Hz)
   * - ``.bandwidth_hz()``, ``.peaking_db()``
     - -3 dB bandwidth and peaking over 10⁻⁵ fref to fref/2
   * - ``.step_errors(step_deg, cycles)``
     - phase error in degrees at each reference edge after a reference step at edge 0
   * - ``.step_response(step_deg, cycles)``
     - the same, with every state's trace (``vt``, ``vc``, ``vtr``)
   * - ``.modes()``, ``.slowest_tau_s(share=0.01)``
     - each closed-loop mode's time constant and its share of a phase-error step, and the slowest
       mode whose share exceeds ``share``
   * - ``.loop_gain()``
     - Kpd gm R1 Kvco/N in Hz (8.5 MHz at the placement values)
   * - ``.stable``
     - False when a closed-loop pole lies on or outside the unit circle
   * - ``bandwidth_hz(f, magnitude)``, ``peaking_db(f, magnitude)``
     - the same readers on any response, for tests
   * - ``compare_steps(model_errors, run_errors, step_deg)``
     - the largest difference of two step responses in percent of the step
   * - ``flags(point, measured)``
     - one line for each figure of an operating point outside its measured range

The bandwidth is the first frequency, going up, at which ``|H|`` falls below 1/√2 of its DC
value of 1. Peaking is the largest ``|H|`` in dB, or 0 where it never exceeds 1. A mode's share
is the amplitude of its term in the phase-error step response, as a fraction of the step. A
complex pair is counted once, with the amplitude of both halves. A mode that never decays has an
infinite time constant. ``compare_steps`` cuts each response at its release cycle (the keyword
``release`` gives both indices, 0 by default), takes off each one's mean over its last 20
cycles, and refuses empty, non-finite or garbled input and responses of unequal length after
the cut.

Note that holding the detector's input for a period delays it by about half a period. At the
placement values (Kpd 0.163 V/rad, gm 189 uS, rout 1 MOhm, Kvco 1.76 GHz/V, N = 32, detector
pole 290 MHz, and the tt filter) the sampled model gives 14.4 MHz and 0.94 dB, where the
continuous-time loop that placed the filter gives 12.5 MHz and 0.86 dB. The continuous-time
loop with a 2 ns delay added gives 14.5 MHz, and the sampled model with a 20 GHz reference
gives 12.5 MHz, so the difference is the hold's delay. All three figures are model figures,
from the pytest cases.

The model bench
---------------

The ``model`` command bench measures the model's inputs at the corner it runs at, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, each run in its own folder under
``build/runs/model/CORNER``. Every block is connected by its port names, so a port added to a
block fails the bench with a line naming it.

.. list-table:: Inputs and the runs that measure them
   :header-rows: 1

   * - Input
     - Run
   * - Kpd at 0.2 and 0.7 V peak to peak
     - ``refiq`` from a 50 Ohm sine feeds two ``rcpd`` at trim ``0011``, each with its own
       ``bias`` stages and a ``tia`` load with ``vc`` held at ``vdd/2``. The divider phases come
       from pulse sources through resistor-fed inverters, 10 degrees either side of ``refi``'s
       rising edge, which a four-cycle run of ``refiq`` alone places first. Kpd is the
       difference of the average ``v0 - v0b`` over the last of four reference cycles, over
       20 degrees, and the cycle before it must agree within 2 %.
   * - Detector pole
     - ``bias`` stages, ``rcpd`` with its switches held and ``tia``, under a 2 uA differential current
       step into ``v0`` and ``v0b``. The pole is 1/(2π τ), with τ the time to 63 % of the step.
   * - gm and rout
     - ``bias`` stages and ``tia`` with ``vc`` forced, the inputs at the detector's measured common
       mode and ±10 mV apart. gm is taken at ``vdd/2`` and at 0.20 and 0.50 V, and rout from
       ``vc`` 50 mV either side of ``vdd/2``.
   * - Kvco
     - the ring bench's band sweeps, in a search for the band that holds each of 6, 7 and
       8 GHz nearest the window's centre. Bands 0 and 31 are run first on the up ramp alone,
       because the RTL's plant interpolates the ring between the bands it is given. Each code
       is guessed by a straight line through the periods at the centre of the nearest codes
       known on either side, the two ramps read with the ring bench's provisional lag of 27 mV
       counting as known until sweeps bracket the target. Six sweeps are made at every corner
       run, where the search of ff0a158 took 9 and a binary search 13. The two ramps are then
       read through the lag of the swept bands, as the ring note describes.
   * - Filter
     - R1, C1, C2, R3 and C3 read from the ``lpf`` subcircuit of the netlist as wired, and
       scaled by the corner's ``rfac`` and ``cfac``
   * - gtr, Ctr, offset
     - ``track``'s own deck (``sch_track_gm_ns``, ``sch_track_c_pf``, ``sch_track_offset_mv``),
       stopped 1 us after the last measure these figures need (101 us of its 3010 us), with the
       range measures left out
   * - Kvtr and ``vtr`` leakage
     - two held runs of the 8 GHz band at its 8 GHz point with ``vtr`` 50 mV either side of
       ``vdd/2``, and the ring's ``vtr`` current at ``vdd - 0.15`` V with the ring stopped,
       fed by the ring bench's stand-in for the ``ibr`` stage

The bias block settles before every run begins, because ``en`` is high in the operating point.
The detector, pole and transconductor decks therefore keep only the stages that drive the
outputs they load (``ibn``, ``ibp``, ``ib_tia`` and the ``vlo``, ``vmid`` and ``vhi`` ladder),
which is 6 of the block's 60 FinFETs, and hold the nodes at the stages' edge (``pg``, ``ibd``,
``x`` and ``xo``) with DC sources. The voltages come from a one-step run of the same deck with
the whole blocks, as in the ring bench. An output that a deck leaves open is left out with its
stage, so the transconductor deck keeps ``ib_tia`` and the ladder only.

The ``model`` and ``loop`` benches take these inputs from ``model_inputs(folder, corner_name, band=None)``
in ``kasro/inputs.py``.
It returns the measured figures (``filter``, ``detector``, ``pd_pole_hz``, ``tia``, ``band``,
``vt_lock_v``, ``track``) and ``params``, the ``LoopParams`` of the 8 GHz lock with Kvco at the
band's 8 GHz point and the Kpd furthest from 0.168 V/rad. When you pass ``band``, the search is
skipped and that band is used.

The bench then runs the model at every N (24, 28 and 32), at five lock points spread over the
middle 60 % of the chosen band (``vt`` where the band sits at 20, 35, 50, 65 and 80 % of its
span across the window), and with the Kpd of each amplitude, 30 points in all.

.. list-table:: Figures printed
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``peaking_db``
     - extremes over the 30 points
   * - ``loop_gain_ratio``
     - Kpd gm R1 Kvco/N over 8.5 MHz at 8 GHz, with Kvco at ``vdd/2`` in the 8 GHz band and the
       Kpd furthest from 0.168 V/rad; ``loop_gain_ratio_min`` and ``_max`` over the 30 points
   * - ``calwait_tau_ratio``
     - 544 cycles of 4 ns over the slowest time constant that carries more than 1 % of a step,
       worst over the 30 points
   * - ``track_offset_mv``
     - ``vt - vmid`` in lock, the size of ``track``'s offset plus the ``vtr`` leakage over gtr
   * - ``kvco_8g_vmid_ghz_per_v``, ``kvco_spread_lockpoints``, ``kvco_over_n_spread``,
       ``kpd_v_per_rad_200mv``, ``kpd_v_per_rad_700mv``, ``gm_us``, ``gm_r1``, ``kpd_gm_r1``
     - the factors of the loop-gain spread table
   * - ``unstable_points``, ``outside_data_flags``
     - points whose sampled loop is unstable, and lines for points outside the measured data
       (``vt`` leaving 0.10 to 0.60 V during a 10 degree step, or a detector whose zero lies
       outside its two measured phases)

An unstable point still prints the bandwidth and peaking read on the unit circle, so that a
broken filter moves those rows. With C1 and C2 exchanged (the planted fault, applied to a copy
of the tree), the ``model`` bench at tt found all 30 points unstable and printed 20.8 dB of
peaking and 4.40 to 4.67 MHz of bandwidth, so the peaking and bandwidth_low rows fail.

Results
-------

These are model figures with schematic inputs, from ``python3 -m kasro.bench model --corner C``
run on this tree (the filter placed again from the tt gains, R1 = 3.90 kOhm, C1 = 38.4 pF,
C2 = 300 fF, R3 = 10 kOhm, C3 = 234 fF). Five runs shared the machine, so the CPU-minutes are
high by up to a factor of two.

.. list-table:: Loop-gain factors and model rows by corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Limit
   * - Kpd at 0.2 and 0.7 V peak to peak (V/rad)
     - 0.168
     - 0.149
     - 0.143
     - 0.178
     - 0.187
     -
   * - Detector pole (MHz)
     - 293
     - 209
     - 307
     - 449
     - 304
     -
   * - gm at ``vdd/2`` (uS)
     - 189.2
     - 158.5
     - 225.1
     - 238.9
     - 163.3
     -
   * - rout (kOhm)
     - 1375
     - 433
     - 1286
     - 1498
     - 1184
     -
   * - gm·R1
     - 0.738
     - 0.742
     - 0.702
     - 0.745
     - 0.764
     -
   * - Kpd·gm·R1 (V/rad)
     - 0.124
     - 0.111
     - 0.100
     - 0.133
     - 0.143
     - spread 1.10 allowed
   * - Bands for N = 24, 28, 32
     - 18, 11, 6
     - 16, 9, 4
     - 22, 15, 9
     - 19, 13, 8
     - 15, 9, 4
     -
   * - Kvco at ``vdd/2`` in the 8 GHz band (GHz/V)
     - 2.20
     - 1.76
     - 2.42
     - 2.34
     - 1.78
     - spread 1.32 allowed
   * - Kvco spread over the lock points
     - 1.109
     - 1.100
     - 1.153
     - 1.124
     - 1.089
     - 1.15 allowed
   * - Kvco/N spread over N
     - 1.017
     - 1.020
     - 1.029
     - 1.037
     - 1.014
     - 1.05 allowed
   * - Ring gain from ``vtr`` (GHz/V)
     - 14.8
     - 9.8
     - 10.9
     - 17.9
     - 16.4
     -
   * - ``loop_gain_ratio``
     - 1.004
     - 0.715
     - 0.893
     - 1.144
     - 0.939
     - 0.75 to 1.33
   * - The same over the 30 points
     - 0.91 to 1.02
     - 0.65 to 0.73
     - 0.79 to 0.93
     - 1.02 to 1.19
     - 0.87 to 0.95
     -
   * - ``bw_min_mhz``
     - 12.69
     - 8.69
     - 10.58
     - 13.98
     - 11.93
     - at least 8
   * - ``bw_max_mhz``
     - 14.79
     - 10.05
     - 13.07
     - 16.89
     - 13.43
     - at most 20
   * - ``peaking_db``
     - 1.01
     - 0.96
     - 1.13
     - 1.31
     - 1.08
     - at most 2
   * - Slowest time constant over 1 % of a step (ns)
     - 129
     - 187
     - 121
     - 77
     - 121
     -
   * - ``calwait_tau_ratio``
     - 16.9
     - 11.7
     - 18.0
     - 28.3
     - 18.0
     - at least 10
   * - ``track_offset_mv``
     - 2.7
     - 4.6
     - 1.3
     - 2.2
     - 8.0
     - at most 40
   * - ``unstable_points``, ``outside_data_flags``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     -
   * - CPU-minutes of the run
     - 8.3
     - 8.0
     - 8.1
     - 8.5
     - 8.0
     -

The table above comes from the CI run of commit ff0a158. The bench of commit 9867472, with the
ring decks of 22b7f85, gives the figures below, model figures with schematic inputs. Each cell
gives the CI run of ff0a158 and then this tree. Every core of the machine was busy during
these runs. The tt and ss_hot runs read the bias stand-in's operating point from the bias block
alone, which the ring note explains was withdrawn. At tt it matched the whole deck's within
1 nV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Kpd at 0.2 V (V/rad)
     - 0.1679 / 0.1679
     - 0.1491 / 0.1491
     - 0.1430 / 0.1430
     - 0.1784 / 0.1784
     - 0.1872 / 0.1872
   * - Kpd at 0.7 V (V/rad)
     - 0.1679 / 0.1679
     - 0.1491 / 0.1490
     - 0.1430 / 0.1430
     - 0.1784 / 0.1784
     - 0.1872 / 0.1872
   * - Detector pole (MHz)
     - 293.1 / 293.1
     - 209.3 / 209.3
     - 307.1 / 307.1
     - 449.3 / 449.3
     - 304.1 / 304.1
   * - gm at ``vdd/2`` (uS)
     - 189.15 / 189.15
     - 158.51 / 158.51
     - 225.08 / 225.08
     - 238.88 / 238.88
     - 163.32 / 163.32
   * - gm spread over ``vc``
     - 1.0095 / 1.0095
     - 1.1492 / 1.1492
     - 1.0192 / 1.0192
     - 1.0042 / 1.0042
     - 1.0177 / 1.0177
   * - rout (kOhm)
     - 1375 / 1375
     - 433 / 433
     - 1286 / 1286
     - 1498 / 1497
     - 1184 / 1182
   * - Bands for N = 24, 28, 32
     - 18, 11, 6 / 18, 11, 6
     - 16, 9, 4 / 16, 9, 4
     - 22, 15, 9 / 22, 15, 9
     - 19, 13, 8 / 19, 13, 8
     - 15, 9, 4 / 15, 9, 4
   * - Kvco at ``vdd/2``, 8 GHz band (GHz/V)
     - 2.2039 / 2.2038
     - 1.7579 / 1.7579
     - 2.4190 / 2.4190
     - 2.3405 / 2.3404
     - 1.7844 / 1.7844
   * - Kvco spread over the lock points
     - 1.1092 / 1.1091
     - 1.0999 / 1.0999
     - 1.1527 / 1.1527
     - 1.1241 / 1.1242
     - 1.0888 / 1.0888
   * - Kvco/N spread over N
     - 1.0167 / 1.0167
     - 1.0197 / 1.0197
     - 1.0289 / 1.0288
     - 1.0370 / 1.0370
     - 1.0136 / 1.0136
   * - Ring gain from ``vtr`` (GHz/V)
     - 14.790 / 14.781
     - 9.777 / 9.778
     - 10.926 / 10.919
     - 17.942 / 17.943
     - 16.383 / 16.386
   * - ``loop_gain_ratio``
     - 1.0037 / 1.0036
     - 0.7146 / 0.7146
     - 0.8932 / 0.8932
     - 1.1440 / 1.1441
     - 0.9389 / 0.9389
   * - ``bw_min_mhz``
     - 12.689 / 12.689
     - 8.694 / 8.694
     - 10.575 / 10.575
     - 13.984 / 13.981
     - 11.930 / 11.930
   * - ``bw_max_mhz``
     - 14.786 / 14.786
     - 10.052 / 10.052
     - 13.070 / 13.069
     - 16.886 / 16.888
     - 13.431 / 13.432
   * - ``peaking_db``
     - 1.008 / 1.008
     - 0.955 / 0.955
     - 1.131 / 1.131
     - 1.310 / 1.310
     - 1.080 / 1.080
   * - ``calwait_tau_ratio``
     - 16.854 / 16.854
     - 11.660 / 11.660
     - 18.033 / 18.033
     - 28.289 / 28.289
     - 18.010 / 18.010
   * - ``track_offset_mv``
     - 2.732 / 2.732
     - 4.559 / 4.559
     - 1.313 / 1.313
     - 2.229 / 2.229
     - 8.022 / 8.022
   * - ``lock_time_us``
     - 20.262 / 20.262
     - 18.718 / 18.718
     - 18.718 / 18.718
     - 20.262 / 20.262
     - 18.718 / 18.718
   * - CPU-minutes
     - 8.29 / 3.99
     - 7.47 / 4.40
     - 7.45 / 4.99
     - 8.08 / 4.70
     - 7.45 / 4.45

No figure moves by more than 0.17 % (rout at ff_hot), and ``lock_time_us`` is the same at
every corner. The bench took 7.5 to 8.3 CPU-minutes a corner and takes 4.0 to 5.0 now. It
sweeps 6 bands at tt and 7 at the other corners, where the nominal law's first guess for
8 GHz misses by two or three codes, and runs bands 0 and 31 on the up ramp alone. Of the rest,
the two detector runs take about 2 CPU-minutes and ``track``'s deck about 0.6.

The bench of commit 72bfc72 gives the figures below, model figures with schematic inputs. Each
cell gives this tree's column of the table above and then the new run, made with
``python3 -m kasro.bench model --corner C`` on one core while the other seven ran other
benches. Before the change, a run of commit 88f901c took 4.87 CPU-minutes at ss_cold on the
same core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Kpd at 0.2 V (V/rad)
     - 0.1679 / 0.1680
     - 0.1491 / 0.1491
     - 0.1430 / 0.1430
     - 0.1784 / 0.1784
     - 0.1872 / 0.1872
   * - Kpd at 0.7 V (V/rad)
     - 0.1679 / 0.1679
     - 0.1490 / 0.1491
     - 0.1430 / 0.1430
     - 0.1784 / 0.1784
     - 0.1872 / 0.1873
   * - Detector pole (MHz)
     - 293.1 / 293.1
     - 209.3 / 209.3
     - 307.1 / 307.1
     - 449.3 / 449.3
     - 304.1 / 304.1
   * - gm at ``vdd/2`` (uS)
     - 189.15 / 189.14
     - 158.51 / 158.60
     - 225.08 / 225.08
     - 238.88 / 238.88
     - 163.32 / 163.32
   * - gm spread over ``vc``
     - 1.0095 / 1.0095
     - 1.1492 / 1.1490
     - 1.0192 / 1.0192
     - 1.0042 / 1.0042
     - 1.0177 / 1.0177
   * - rout (kOhm)
     - 1375 / 1375
     - 433 / 433
     - 1286 / 1286
     - 1497 / 1497
     - 1182 / 1182
   * - Bands for N = 24, 28, 32
     - 18, 11, 6 / 18, 11, 6
     - 16, 9, 4 / 16, 9, 4
     - 22, 15, 9 / 22, 15, 9
     - 19, 13, 8 / 19, 13, 8
     - 15, 9, 4 / 15, 9, 4
   * - Kvco at ``vdd/2``, 8 GHz band (GHz/V)
     - 2.2038 / 2.2038
     - 1.7579 / 1.7579
     - 2.4190 / 2.4190
     - 2.3404 / 2.3404
     - 1.7844 / 1.7844
   * - Kvco spread over the lock points
     - 1.1091 / 1.1091
     - 1.0999 / 1.0998
     - 1.1527 / 1.1527
     - 1.1242 / 1.1242
     - 1.0888 / 1.0888
   * - Kvco/N spread over N
     - 1.0167 / 1.0167
     - 1.0197 / 1.0197
     - 1.0288 / 1.0288
     - 1.0370 / 1.0370
     - 1.0136 / 1.0136
   * - Ring gain from ``vtr`` (GHz/V)
     - 14.781 / 14.781
     - 9.778 / 9.778
     - 10.919 / 10.919
     - 17.943 / 17.943
     - 16.386 / 16.386
   * - ``loop_gain_ratio``
     - 1.0036 / 1.0037
     - 0.7146 / 0.7151
     - 0.8932 / 0.8933
     - 1.1441 / 1.1442
     - 0.9389 / 0.9391
   * - ``bw_min_mhz``
     - 12.689 / 12.691
     - 8.694 / 8.703
     - 10.575 / 10.576
     - 13.981 / 13.983
     - 11.930 / 11.931
   * - ``bw_max_mhz``
     - 14.786 / 14.788
     - 10.052 / 10.063
     - 13.069 / 13.072
     - 16.888 / 16.889
     - 13.432 / 13.436
   * - ``peaking_db``
     - 1.008 / 1.008
     - 0.955 / 0.955
     - 1.131 / 1.131
     - 1.310 / 1.310
     - 1.080 / 1.080
   * - ``calwait_tau_ratio``
     - 16.854 / 16.854
     - 11.660 / 11.658
     - 18.033 / 18.033
     - 28.289 / 28.288
     - 18.010 / 18.009
   * - ``track_offset_mv``
     - 2.732 / 2.732
     - 4.559 / 4.559
     - 1.313 / 1.313
     - 2.229 / 2.229
     - 8.022 / 8.022
   * - ``lock_time_us``
     - 20.262 / 20.262
     - 18.718 / 18.718
     - 18.718 / 18.718
     - 20.262 / 20.262
     - 18.718 / 18.718
   * - CPU-minutes
     - 3.99 / 3.10
     - 4.40 / 3.26
     - 4.99 / 2.74
     - 4.70 / 3.31
     - 4.45 / 3.26

No figure moves by more than 0.11 % (the bandwidth at ss_hot), peaking is unchanged, and the
bands and ``lock_time_us`` are the same at every corner. The change replaces the whole bias
blocks by their output stages, guides the band search from bands 0 and 31 (six sweeps at every
corner), reads Kpd over the last of four cycles in place of six, and stops ``track``'s deck at
101 us. The bench now takes 2.7 (ss_cold) to 3.3 (ff_cold) CPU-minutes a
corner. At tt a run takes about 55 s in the two detector runs, 12 s in the ring's operating
point and the two up ramps, 74 s in the six band sweeps, 21 s in ``track``'s deck, 9 s in the
``vtr`` runs, 7 s in the RTL and 10 s in the rest.

With C1 and C2 exchanged (the planted fault, applied to a copy of commit 72bfc72), the bench
at tt again found all 30 points unstable and printed 20.85 dB of peaking and 4.40 to 4.67 MHz
of bandwidth, so the peaking row still fails.

Every binding row of the model (bandwidth and peaking) holds at every corner. Over the five
corners Kpd·gm·R1 spreads 1.43 and Kvco at 8 GHz spreads 1.38, against 1.10 and 1.32 in the
plan's table, so ``loop_gain_ratio`` ranges from 0.715 (ss_hot) to 1.144 (ff_cold), a spread of
1.60. ss_hot misses the row's lower end, 0.75, and stays open. gm·R1 holds within 1.09, so the
remaining spread comes from Kpd, which compresses at 0.665 V (see the detector note), and from
the ring's gain, which follows 1/rfac because the tuning share is degenerated by a resistor.
ss_hot combines both, with rfac at 1.2. Its bandwidth is still 8.69 MHz at the slowest lock point.

The centring pole carries far less than 1 % of a step, so ``calwait_tau_ratio`` is set by the
main loop's slowest pole, which tends to R1·C1 (the ratio is lowest at ss_hot, where R1·C1 is
largest).

.. list-table:: Attempts at the loop-gain spread
   :header-rows: 1

   * - Attempt
     - Change
     - Lowest ``loop_gain_ratio``
   * - 1
     - First loop: tails and transconductor on a PTAT constant-gm core
     - 0.477 at ss_cold (model bench run by hand on the first loop's blocks)
   * - 2
     - Tails from a current flat over temperature and inverse to R, gm held by a replica servo,
       ring with ``ibr`` and a resistor-degenerated tuning share, filter placed again at tt
     - 0.715 at ss_hot (this table)

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first pole run failed its own settling check.
     - The step came at 5 ns, while the output common mode was still settling from start-up
       with a time constant near 1.5 ns.
     - The step came at 15 ns, until ``en`` moved into the operating point. The output is then
       flat from the start, so the step comes at 2 ns, and the run still ends 5 ns after it.
       The bench still fails when the output is not settled before and after the step.
   * - At ss_cold the transconductor run stopped at 13 ps with "Timestep too small" on
       ``en``.
     - The 20 ps enable edge through 100 Ohm.
     - Every deck of the bench raised ``en`` over 100 ps, until ``en`` was moved into the
       operating point (next row).
   * - At ss_cold the 0.7 V detector run stopped with "Timestep too small" at 4 ps steps.
     - Not found.
     - The detector run repeats with 2 ps and then 1 ps steps.
   * - With the new bias block, Kpd moved 38 % between the last two pairs of detector cycles
       at tt and the bench stopped.
     - The bias block's gm servo and filtered ring share take 100 to 200 ns to settle after
       ``en`` rises, and the detector run lasts 32 ns.
     - Every deck of the bench has ``en`` high in the operating point, which also removes the
       enable edge that stopped the ss_cold run.
   * - With 6 band sweeps in place of 9, ``lock_time_us`` at tt read 18.72 µs in place of
       20.26 µs.
     - The RTL's plant interpolates the ring between the swept bands and extrapolates past the
       outermost ones, and the faster search no longer swept bands 0 and 31. The ring bench's
       curves of all 32 bands give 20.26 µs in the same plant.
     - Bands 0 and 31 are run on the up ramp alone and added to the plant.
   * - With C1 and C2 exchanged the sampled loop is unstable, and the first model refused it.
     - A refusal would have left the bandwidth and peaking rows unprinted.
     - The model reports ``stable`` and the bench prints the figures with ``unstable_points``.
   * - With the bias stages in place of the whole blocks, the ss_cold detector run at 0.2 V
       stopped at 6.5 ns with "Timestep too small" on ``en``.
     - ``en`` was fed through 100 Ohm and had lost the gate load of the whole blocks. The exact
       mechanism was not found.
     - ``en`` is driven straight from its source, which is constant in every deck.
   * - The same run then stopped at 8.5 ns on ``ref``.
     - Not found. The run at 2 ps steps finished, at twice the cost.
     - 1 fF on ``ref`` behind the 50 Ohm source, in the detector deck and in the run that places
       the divider. The run at 4 ps steps then finished and gave the same Kpd.
   * - The transconductor run took 11 s in place of 3 s at ss_cold.
     - Its operating point put the inner node of the open ``ibn`` stage at -180 kV.
     - A deck keeps only the stages of the outputs it connects.

Open items
----------

- ``jitter_est_ps`` is not produced yet.
- The bench takes up to 3.3 CPU-minutes a corner (ff_cold) against an aim of 3, and meets it
  at ss_cold only. The six band sweeps are the largest part. ``track``'s deck still takes 17 to
  21 s, because both its 40 ns windows of 10 ps steps (at ``en`` and at the release of
  ``hold``) lie inside the 101 us it now runs.
- ``loop_gain_ratio`` is 0.715 at ss_hot, under its 0.75 limit, and stays open (see the table of
  attempts above).
- ``track``'s offset is taken from its deck without mismatch. The ``track`` note gives a
  hand estimate of its three-sigma offset, and no seeded run has been made.
