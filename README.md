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
over the spread of the passives.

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
| Lowest frequency, band 31 (GHz) | at most 6.0 | 4.52 | 4.37 | 4.96 | 4.61 | 4.21 | schematic, `ring` |
| Highest frequency, band 0 (GHz) | at least 8.0 | 9.97 | 9.15 | 10.60 | 10.65 | 9.43 | schematic, `ring` |
| Smallest overlap of 31 band pairs (%) | at least 10 | 58.8 | 52.7 | 64.0 | 58.5 | 47.6 | schematic, `ring` |
| Ring gain at 8 GHz (GHz/V) | | 2.20 | 1.71 | 2.46 | 2.35 | 1.75 | schematic, `ring` |
| Drift over the temperature and supply box, band and `vtr` frozen (%) | | 8.14 | 7.00 | 2.18 | 8.25 | 11.52 | schematic, `ring` |
| Supply gain over `vt` gain, `sch_kvdd_ratio` | printed | -1.40 | -0.84 | -0.29 | -1.90 | -3.12 | schematic, `ring` |
| Tracking range left, `sch_track_margin_pct` (%) | own, at least 0 | 44.8 | 26.4 | 30.1 | 59.7 | 57.9 | schematic, `ring` |
| Ring power at 8 GHz (mW) | | 2.07 | 1.56 | 1.66 | 2.98 | 2.89 | schematic, `ring` |
| Logic clock with `en` low, 0.2 V sine (MHz) | own, 249 to 251 | 250.08 | 250.09 | 250.08 | 250.06 | 250.08 | schematic, `refclk` |
| Its duty (%) | own, 45 to 55 | 49.8 | 49.8 | 49.8 | 49.8 | 49.6 | schematic, `refclk` |
| Kpd (V/rad) | | 0.167 | 0.148 | 0.142 | 0.178 | 0.187 | schematic, `model` |
| gm·R1 | | 0.738 | 0.742 | 0.702 | 0.745 | 0.764 | schematic, `model` |
| `loop_gain_ratio`, Kpd·gm·R1·Kvco/N over 8.5 MHz | own, 0.75 to 1.33 | 1.001 | **0.711** | 0.886 | 1.144 | 0.938 | model, schematic inputs |
| `bw_min_mhz`, over N, lock points and amplitudes | at least 8 | 12.64 | 8.64 | 10.48 | 13.96 | 11.91 | model, schematic inputs |
| `bw_max_mhz` | at most 20 | 14.73 | 10.00 | 12.95 | 16.88 | 13.41 | model, schematic inputs |
| `peaking_db` | at most 2 | 1.01 | 0.96 | 1.14 | 1.31 | 1.08 | model, schematic inputs |
| `calwait_tau_ratio` | own, at least 10 | 16.9 | 11.7 | 18.1 | 28.3 | 18.0 | model, schematic inputs |
| `track_offset_mv` | own, at most 40 | 2.7 | 4.6 | 1.3 | 2.2 | 8.0 | model, schematic inputs |
| `jitter_est_ps`, 10 kHz to 100 MHz at 8 GHz (ps) | at most 4 | **7.40** | **7.67** | **7.20** | **7.46** | **7.81** | model estimate from the ring's impulse sensitivity and `.noise`, `model` |
| `ring_fom_db`, 10 MHz from 8 GHz (dB) | own, at most -156 | **-145.7** | **-148.4** | **-148.1** | **-143.2** | **-143.9** | model estimate, `model` |
| Ring L(1 MHz), L(10 MHz) (dBc/Hz) | | -56.5, -90.8 | -60.6, -92.3 | -57.6, -92.2 | -53.7, -89.9 | -56.3, -90.5 | model estimate, `model` |
| `track`'s C/gm, `sch_track_tau_us` (µs) | own, at least 39 | 77.7 | 102.9 | 89.5 | 52.2 | 61.5 | schematic, `track` |
| `track`'s gm, `sch_track_gm_ns` (nS) | own, at most 1000 | 386 | 350 | 402 | 460 | 390 | schematic, `track` |
| `lock_time_us`, enable to lock after calibration | at most 30 | 20.26 | 18.72 | 18.72 | 20.26 | 18.72 | RTL in Icarus around the plant, schematic inputs, `model` |
| `logic`: failed cases, lint, synthesis and reset test | 0 | 0 | | | | | RTL, `logic` (20 cocotb cases) |
| `loop`: locked at 8 GHz, `lock_typical` (1 = yes) | 1 at tt | 1 | | | | | schematic, whole deck (602 FinFETs) |
| `loop`: locked, `lock_corners` (1 = yes) | 1 | 1 | 1 | 1 | **0** | 1 | tt: schematic; others: behavioural settling run and ten transistor cycles |
| Filter start from the lock point, model and landed (mV) | | -3.20, -3.23 | 3.44, 3.44 | 3.18, 3.18 | 5.01, 5.00 | -4.94, -4.93 | model, then the run |
| Settling run: start, final (degrees) | | 9.99, 0.02 | -9.99, -0.62 | -9.95, 0.17 | -9.99, -0.17 | 9.98, 0.87 | tt: schematic; others: behavioural |
| Settling run: fitted drift over the last 20 cycles (degrees) | at most 0.1 | 0.011 | 0.039 | 0.006 | -0.007 | -0.037 | tt: schematic; others: behavioural |
| Ten transistor cycles: start, end (degrees) | | | -4.17, -0.69 | -4.06, -0.98 | **-0.61, -1.48** | 3.51, 0.60 | schematic |
| `step_error_pct` against the model | at most 20 | 6.24 | 2.84 | 5.47 | 9.47 | 4.34 | tt: schematic; others: behavioural, against the model |
| Supply power, locked at 8 GHz (mW) | at most 20 at tt | 2.61 | 2.03 | 2.15 | 3.63 | 3.53 | schematic |
| Loop bench, CPU-minutes on one core | | 27.5 | 29.9 | 31.9 | 35.8 | 31.7 | whole bench |
| Logic flow: setup and hold slack, worse of the slow and fast library corners, 5 % derate (ns) | at least 0 | 1.141, 0.018 | | | | | layout of the logic, `flow` |
| Logic flow: routing and antenna violations | 0 | 0 | | | | | layout of the logic, `flow` |
| Divider I/Q error, `sch_iq_err_3sigma_deg` (degrees) | at most 2 | 0.439 | 0.620 | 0.540 | 0.314 | 0.383 | schematic, `divider` (32 seeds) |
| Retimer margin, `sch_retimer_margin_ps` (ps) | own, at least 20 | 34.1 | 43.2 | 38.5 | 26.4 | 31.4 | schematic, `divider` |
| `refiq` duty error with mismatch, `sch_duty_err_3sigma_pct` (%) | own, at most 2 | 0.59 | 0.72 | 0.59 | 0.51 | 0.55 | schematic, `refiq` (6 seeds, 0.2 and 0.7 V) |
| `refiq` I/Q error with mismatch, `sch_iq_err_3sigma_deg` (degrees) | own, at most 1 | 0.965 | **1.590** | **1.113** | **2.275** | 0.917 | schematic, `refiq` |
| Envelope detector's rejection of the fundamental, `sch_ed_fund_rejection_db` (dB) | own, at least 20 | 42.2 | 54.5 | 39.2 | 23.4 | 27.0 | schematic, `envdet` |
| Its worst mismatch seed, `sch_ed_fund_rejection_seeds_min_db` (dB) | printed | 20.7 | 30.0 | 11.6 | 20.5 | 17.9 | schematic, `envdet` (4 seeds) |
| Quantizer steps for the smallest code step, `sch_ed_steps_per_code_step` | printed, at least 3 | 9.10 | 3.63 | 7.27 | 8.61 | 6.42 | schematic, `envdet` |
| Reference spur after trim, `sch_trimmed_dbc` (dBc) | at most -35 | -63.90 | -66.27 | | | | schematic, `spur` by hand (commits bce4587 and 4ec7812), not in CI |
| Sideband at twice the reference after trim, `sch_h2_trimmed_dbc` (dBc) | own, at most -55 | -68.44 | -80.75 | | | | schematic, `spur` by hand, not in CI |
| Largest lock phase, `sch_lock_phase_max_deg` (degrees) | own, at most 25 | 6.82 | 9.40 | | | | schematic, `spur` by hand, not in CI |

Figures in bold miss their limit. Every figure without a run named in its last column comes
from the whole CI run of commit 94a1906 (`.ci/run` on a clean clone with an empty HOME, 55.5
minutes, SIGNOFF OPEN, with the three planted faults of the configuration caught). The open items, with the best figure of every row not met, are in
`signoff/pending`, which the test command prints. Each block's note in `doc/` gives its design,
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
