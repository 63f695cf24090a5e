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

RESULTS_TABLE

LOOP_NOTES

The rows of the specification that no bench measures yet, and the rows not met, are listed
with their reasons in `signoff/pending`, which the test command prints. The model's note
(`doc/model.rst`) gives every loop-gain factor at every corner, the ring's note
(`doc/ring.rst`) the drift by term, and each block note its design failures with cause and fix.
`doc/plots/lock_tt.png` shows the tt transistor run's phase error with the model's response to
the same step, and `doc/plots/ring_tuning_tt.png` the ring's 32 bands at tt.

## Running it

You need ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Python 3.11 with NumPy and
Matplotlib, and `signoff`, the sign-off command installed on the design machines. Only a run
that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed
in `signoff/pending`.

The main job closes the loop on transistors at tt and prints lock, power and the agreement with
the model:

    make loop

The tests (pytest, then the whole sign-off run, then the open items) run with:

    make test

CI runs `.ci/run`, which installs the Python packages, calls `make test` and prints the whole
run's time.

Other targets: `make ring CORNER=ss_cold`, `make model CORNER=ff_hot` and `make track` run one
command bench at one corner, `make tb-rcpd` runs one block's own bench (`benches/tb_rcpd.sp`)
at tt, and `make model-sweep` runs the tt transistor loop at steps of 5, 10 and 20 degrees each
way (about six CPU-hours, kept out of CI) and records `step_error_pct` in `doc/model_sweep.rst`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `blocks/` | one leaf subcircuit a file, and `kasro.sp`, the closed loop |
| `benches/` | plain ngspice benches of single blocks |
| `behav/` | behavioural views of the ring, the dividers and the detector path |
| `kasro/` | the bench runner, the measurements, the sampled loop model, the filter placement and the command benches |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted fault in `tests/faults/` |
| `doc/` | block notes, the model and closed-loop notes and the design review |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
