# KASRO

KASRO is a 6.0 to 8.0 GHz integer-N clock synthesiser IP for the sampler of a high-speed ADC
on ASAP7 (0.7 V FinFET, predictive models). A 250 MHz sine reference is split into quadrature
and compared with the quadrature output of the divider in a ripple-compensation phase detector,
the technique of *An 88.5 fs rms Integrated Jitter and -76.2 dBc Reference Spur mmW PLL
Utilizing a Ripple Compensation Phase/Frequency Detector* (Liang et al., IEEE Transactions on
Circuits and Systems I, 2024), carried from an LC loop into a three-stage ring loop. A
transconductor drives a series-RC filter with a third pole, which tunes a current-starved ring
with a 5-bit bank of switched FinFET capacitors. The divider sets N = 24, 28 or 32.

The ring's fixed share of current (`ibr`) comes from a bias current that is flat over
temperature and independent of the supply, and a slow centring path (`track`) trims that share
until the tuning voltage sits at mid-range again, so a band chosen at one end of the
temperature and supply box still holds at the other. The detector's tail current and the
transconductor's gm are both referred to a resistor of the filter's kind, so the loop gain holds
over the spread of the passives. It is lowest at the range crossing `ss_hot_rc_low` (slow, hot
transistors at 0.665 V with both passives 20 % low), 0.78 of its placement, where the bandwidth
is 8.75 MHz and the peaking 1.68 dB (model bench in `make crossings`, commit f82371c, `doc/crossings.rst`).

The control logic in `rtl/` runs on the reference clock. After `en` is written it lets the bias
settle, searches the band by counting the feedback clock against the reference, checks that the
band reaches the target from both ends of the control window, acquires with the frequency
detector, trims the ripple with the envelope detector and quantizer, and watches for loss of
lock. `doc/logic.rst` gives its registers and state sequence, and `doc/logic_bench.rst` its
cocotb bench around a plant built from the sampled loop model.

This is a pre-layout design. Circuits are hand-written ngspice subcircuits in `blocks/`. Each
figure below says whether it comes from the schematic, from the sampled loop model with inputs
measured on the schematic at that corner, or from a run with behavioural views.

```
 ref ──► refiq ──► refi/refq ──►┌──────┐  v0/v0b  ┌─────┐   vc   ┌─────┐  vt   ┌──────┐  ck   ┌────────┐
 (sine)     └──► clk (always on)│ rcpd ├─────────►│ tia ├───┬───►│ lpf ├──┬───►│ ring ├──┬───►│ outbuf ├─► ckp/ckn
        divi/divq (retimed) ───►└──────┘          └─────┘   │    └─────┘  │    └──────┘  │    └────────┘
            ▲                     ▲ trim[3:0]       ▲ hold  │             └► track ─► vtr ▲ band[4:0], ibr (bias)
            │                     │                 │       └──► envdet ─► quant ─► logic
 retimer ◄─ div_ms2 ◄─ div_678 ◄─ div_tspc2 ◄────────────────────────────────────┘ (ck)
```

## Results

The limits are the specification's, and the rows marked "own" are the project's own
configuration. Every figure comes from the `signoff run` of this tree (`make test`), one
command bench per corner, unless the run column says otherwise.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 31 (GHz) | at most 6.0 | 4.47 | 4.37 | 4.86 | 4.55 | 4.20 | schematic, `ring` |
| Highest frequency, band 0 (GHz) | at least 8.0 | 9.96 | 9.27 | 10.59 | 10.57 | 9.46 | schematic, `ring` |
| Smallest overlap of 31 band pairs (%) | at least 10 | 61.1 | 59.2 | 68.6 | 58.8 | 49.0 | schematic, `ring` |
| Ring gain at 8 GHz (GHz/V) | | 2.25 | 2.01 | 2.63 | 2.34 | 1.79 | schematic, `ring` |
| Drift over the temperature and supply box, band and `vtr` frozen (%) | | 9.56 | 8.74 | 3.78 | 10.29 | 12.38 | schematic, `ring` |
| Supply gain over `vt` gain, `sch_kvdd_ratio` | printed | -1.41 | -0.99 | -0.34 | -1.83 | -3.20 | schematic, `ring` |
| Tracking range left, `sch_track_margin_pct` (%) | own, at least 0 | 43.8 | 26.2 | 29.2 | 60.5 | 58.1 | schematic, `ring` |
| Ring power at 8 GHz (mW) | | 2.24 | 1.71 | 1.84 | 3.05 | 3.08 | schematic, `ring` |
| Logic clock with `en` low, 0.2 V sine (MHz) | own, 249 to 251 | 250.08 | 250.09 | 250.08 | 250.06 | 250.08 | schematic, `refclk` |
| Its duty (%) | own, 45 to 55 | 49.8 | 49.8 | 49.8 | 49.8 | 49.6 | schematic, `refclk` |
| Kpd (V/rad) | | 0.180 | 0.173 | 0.166 | 0.184 | 0.196 | schematic, `model`, commit 5ec886a |
| gm·R1 | | 0.742 | 0.742 | 0.713 | 0.749 | 0.770 | schematic, `model`, commit 5ec886a |
| `loop_gain_ratio`, Kpd·gm·R1·Kvco/N over 8.5 MHz | own, 0.75 to 1.33 | 1.106 | 0.955 | 1.193 | 1.177 | 0.996 | model, schematic inputs, commit 5ec886a |
| `bw_min_mhz`, over N, lock points and amplitudes | at least 8 | 15.45 | 12.68 | 15.19 | 15.69 | 13.69 | model, schematic inputs, commit 5ec886a |
| `bw_max_mhz` | at most 20 | 16.53 | 14.40 | 18.27 | 16.93 | 14.37 | model, schematic inputs, commit 5ec886a |
| `peaking_db` | at most 2 | 0.92 | 0.80 | 0.95 | 1.24 | 1.01 | model, schematic inputs, commit 5ec886a |
| `calwait_tau_ratio` | own, at least 10 | 16.6 | 11.2 | 17.2 | 28.3 | 17.8 | model, schematic inputs, commit 5ec886a |
| `track_offset_mv` | own, at most 40 | 2.7 | 4.6 | 1.3 | 2.2 | 8.0 | model, schematic inputs |
| `track`'s loop through the ring's line filters: phase margin (degrees), crossover (kHz) | printed | 56.6, 12.6 | 60.5, 7.9 | 68.7, 8.0 | 52.7, 21.9 | 45.8, 19.3 | model, AC run of the ring's rate against `vtr` |
| `jitter_est_ps`, 10 kHz to 100 MHz at 8 GHz (ps) | at most 4 | 1.26 | 1.41 | 1.14 | 1.13 | 1.36 | model estimate from the ring's impulse sensitivity and `.noise`, `model`, commit 5ec886a |
| `ring_fom_db`, 10 MHz from 8 GHz (dB) | own, at most -156 | -160.5 | -160.4 | -162.5 | -160.8 | -158.5 | model estimate, `model` |
| Ring L(1 MHz), L(10 MHz) (dBc/Hz) | | -84.7, -106.0 | -84.1, -104.7 | -85.7, -107.1 | -84.7, -107.6 | -83.9, -105.3 | model estimate, `model` |
| `track`'s C/gm, `sch_track_tau_us` (µs) | own, at least 39 | 77.7 | 102.9 | 89.5 | 52.2 | 61.5 | schematic, `track` |
| `track`'s gm, `sch_track_gm_ns` (nS) | own, at most 1000 | 386 | 350 | 402 | 460 | 390 | schematic, `track` |
| `lock_time_us`, enable to lock after calibration | at most 30 | 24.87 | 23.33 | 23.33 | 23.33 | 23.33 | RTL in Icarus around the plant, schematic inputs, `model` |
| `logic`: failed cases, lint, synthesis and reset test | 0 | 0 | | | | | RTL, `logic` (20 cocotb cases) |
| `loop`: locked at 8 GHz, `lock_typical` (1 = yes) | 1 at tt | 1 | | | | | schematic, whole deck (617 FinFETs), commit 5ec886a |
| `loop`: locked, `lock_corners` (1 = yes) | 1 | 1 | 1 | 1 | 1 | 1 | schematic, whole deck at every corner, commit 5ec886a |
| Filter start from the lock point, model and landed (mV) | | 3.08, 3.08 | 2.51, 2.51 | 2.97, 2.97 | -5.69, -5.69 | -4.88, -4.88 | model, then the run, commit 5ec886a |
| Settling run: start, final (degrees) | | -10.06, 0.14 | -10.02, 0.32 | -10.10, -0.09 | 10.76, -0.53 | 10.24, 0.28 | schematic, whole deck, commit 5ec886a |
| Settling run: fitted drift over the last 20 cycles (degrees) | at most 0.1 | -0.063 | 0.001 | 0.025 | 0.051 | -0.030 | schematic, whole deck, commit 5ec886a |
| `step_error_pct` against the model | at most 20 | 7.50 | 4.79 | 7.90 | 14.81 | 8.42 | schematic, whole deck, against the model, commit 5ec886a |
| Supply power, locked at 8 GHz (mW) | at most 20 at tt | 2.76 | 2.15 | 2.30 | 3.67 | 3.70 | schematic, commit 5ec886a |
| Loop bench, CPU-minutes on one core | | 33.7 | 35.3 | 34.5 | 42.8 | 34.2 | whole bench, CI run of commit 2d51ab2 |
| Logic flow: setup and hold slack, worse of the slow and fast library corners, 5 % derate (ns) | at least 0 | 1.141, 0.018 | | | | | layout of the logic, `flow` |
| Logic flow: routing and antenna violations | 0 | 0 | | | | | layout of the logic, `flow` |
| Divider I/Q error, `sch_iq_err_3sigma_deg` (degrees) | at most 2 | 0.451 | 0.637 | 0.553 | 0.323 | 0.390 | schematic, `divider` (32 seeds), commit 5ec886a (ss_cold and ff_cold on f82371c, the same circuits) |
| Retimer margin, `sch_retimer_margin_ps` (ps) | own, at least 20 | 34.1 | 43.2 | 38.5 | 26.4 | 31.4 | schematic, `divider`, commits 5ec886a and f82371c as above |
| `refiq` duty error with mismatch, `sch_duty_err_3sigma_pct` (%) | own, at most 2 | 0.59 | 0.72 | 0.59 | 0.51 | 0.55 | schematic, `refiq` (6 seeds, 0.2 and 0.7 V) |
| `refiq` I/Q error with mismatch, `sch_iq_err_3sigma_deg` (degrees) | own, at most 1 | 0.965 | **1.590** | **1.113** | **2.275** | 0.917 | schematic, `refiq` |
| Envelope detector's rejection of the fundamental, `sch_ed_fund_rejection_db` (dB) | own, at least 20 | 42.2 | 54.5 | 39.2 | 23.4 | 27.0 | schematic, `envdet` |
| Its worst mismatch seed, `sch_ed_fund_rejection_seeds_min_db` (dB) | printed | 20.7 | 30.0 | 11.6 | 20.5 | 17.9 | schematic, `envdet` (4 seeds) |
| Quantizer steps for the smallest code step, `sch_ed_steps_per_code_step` | printed, at least 3 | 9.10 | 3.63 | 7.27 | 8.61 | 6.42 | schematic, `envdet` |
| Reference spur after trim, `sch_trimmed_dbc` (dBc) | at most -35 | -59.57 | -66.50 | -56.47 | -45.24 | -60.21 (6 of 8 cases) | schematic, `spur` by hand (commit 5ec886a, ff_hot on f82371c), not in CI |
| Sideband at twice the reference after trim, `sch_h2_trimmed_dbc` (dBc) | own, at most -55 | -69.59 | -82.81 | -61.08 | **-45.24** | -75.14 (6 of 8 cases) | schematic, `spur` by hand as above, not in CI |
| Largest lock phase, `sch_lock_phase_max_deg` (degrees) | own, at most 25 | 9.11 | 6.60 | 8.40 | 4.15 | 5.61 (6 of 8 cases) | schematic, `spur` by hand as above, not in CI |

Figures in bold miss their limit. A figure whose last column names commit 5ec886a comes from a
hand run of that bench at each corner on that commit (`python3 -m kasro.bench NAME --corner C`,
one core each), which carries the detector and transconductor mended for the range crossings.
Every other figure comes from the whole CI run of commit 76906d6 (`.ci/run` on a clean clone
with an empty HOME, 75.4 minutes, SIGNOFF OPEN, with the three planted faults of the
configuration caught), on blocks that those benches share with the present tree. The ring bench
ran again at every corner on commit 5ec886a (ff_hot on commit f82371c, whose bench settles the
bias from a supply ramp where the solver finds no operating point) and repeated each ring
figure above to its printed digits. The whole CI run of commit 2d51ab2 took 59 min 56 s and
ended SIGNOFF OPEN with the three planted faults caught; its model, whole-deck loop and
divider figures repeat the hand runs of commit 5ec886a to their printed digits. The ring draws 2.24 mW at 8 GHz at tt with its filtered bias lines, against 2.07 mW
before that repair (ring bench in the CI run of commit 94a1906). The open items, with the best
figure of every row not met, are in `signoff/pending`, which the test command prints. Each block's note in `doc/` gives its design,
its runs and its design failures with cause and fix, and `doc/datasheet.rst` is the user guide.

## Running it

You need ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Python 3.11 with NumPy,
Matplotlib and cocotb, Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, the OpenROAD
flow scripts with the `asap7` platform at `$FLOW_HOME`, and `signoff`, the sign-off command
installed on the design machines. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job closes the loop on the whole transistor deck at tt and prints lock, power and the
agreement with the model:

    make loop

The tests (pytest, then the whole sign-off run, then the open items) run with:

    make test

CI runs `.ci/run`, which installs what it needs, calls `make test` and prints the whole run's
time. `doc/benches.rst` lists the other targets.

## Layout of the tree

| Folder | Contents |
|---|---|
| `blocks/` | one leaf subcircuit a file, and `kasro.sp`, the closed loop |
| `benches/` | plain ngspice benches of single blocks |
| `behav/` | behavioural views of the ring, the dividers and the detector path |
| `rtl/` | the control logic in SystemVerilog, one module a file, with `kasro_ctrl` on top |
| `flow/` | the logic's settings and constraints for the stock OpenROAD flow, and its timing script |
| `kasro/` | the bench runner, the measurements, the sampled loop model, the plant that the logic drives, the cocotb cases (`kasro/logic/`), the filter placement and the command benches |
| `tests/` | pytest cases, the RTL's own testbenches in `tests/rtl/`, the plant's parameter sets and other inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | block notes, the model and closed-loop notes and the design review |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
