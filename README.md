# KASRO

KASRO is a 6.0 to 8.0 GHz integer-N clock synthesiser IP for the sampler of a high-speed ADC
on ASAP7 (0.7 V FinFET, predictive models). A 250 MHz sine reference is split into quadrature
and compared with the quadrature output of the divider in a ripple-compensation phase detector,
the technique of *An 88.5 fs rms Integrated Jitter and -76.2 dBc Reference Spur mmW PLL
Utilizing a Ripple Compensation Phase/Frequency Detector* (Liang et al., IEEE Transactions on
Circuits and Systems I, 2024), carried from an LC loop into a three-stage ring loop. A
transconductor drives a series-RC filter with a third pole, which tunes a current-starved ring
with a 5-bit bank of switched FinFET capacitors. The divider sets N = 24, 28 or 32.

This is a pre-layout design. Circuits are hand-written ngspice subcircuits in `blocks/`, and
every figure below comes from the schematic.

```
 ref ──► refiq ──► refi/refq ──►┌──────┐  v0/v0b  ┌─────┐   vc   ┌─────┐  vt   ┌──────┐  ck   ┌────────┐
 (sine)     └──► clk (always on)│ rcpd ├─────────►│ tia ├───┬───►│ lpf ├──────►│ ring ├──┬───►│ outbuf ├─► ckp/ckn
        divi/divq (retimed) ───►└──────┘          └─────┘   │    └─────┘       └──────┘  │    └────────┘
            ▲                     ▲ trim[3:0]       ▲ hold  │ ◄── fd pump        ▲ band[4:0]
            │                     │                 │       └──► envdet ─► quant ─► logic
 retimer ◄─ div_ms2 ◄─ div_678 ◄─ div_tspc2 ◄────────────────────────────────────┘ (ck)
```

## Results

All figures are from the schematic, in the `signoff run` of this tree (`make test`), one
ngspice run per bench and corner. The limits are the specification's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 31 at 0.20 V (GHz) | at most 6.0 | 4.81 | 4.13 | 4.48 | 5.33 | 4.95 | `ring` bench |
| Highest frequency, band 0 at 0.50 V (GHz) | at least 8.0 | 10.45 | 8.67 | 9.45 | 12.13 | 11.04 | `ring` bench |
| Smallest overlap of 31 band pairs (%) | at least 10 | 52.3 | 51.5 | 49.0 | 54.5 | 52.7 | `ring` bench |
| Band holding 8 GHz nearest 0.35 V | | 8 | 2 | 5 | 13 | 10 | `ring` bench |
| Ring gain at 8 GHz (GHz/V) | | 1.78 | 1.61 | 1.57 | 2.08 | 1.91 | `ring` bench |
| Ring gain spread in the window | | 1.26 | 1.15 | 1.34 | 1.55 | 1.32 | `ring` bench |
| Ring power at 8 GHz (mW) | | 2.90 | 1.94 | 2.02 | 4.48 | 4.33 | `ring` bench |
| Logic clock with `en` low, 0.2 V sine (MHz) | 249 to 251 | 250.08 | 250.08 | 250.07 | 250.06 | 250.08 | `refclk` bench |
| Closed loop locked at 8 GHz (1 = yes) | 1 | 1 | 0 | 0 | 1 | 1 | `loop` bench |
| Supply power, locked at 8 GHz (mW) | at most 20 at tt | 3.36 | 2.34 | 2.41 | 5.02 | 4.91 | `loop` bench |
| Phase error at release, then its final mean (degrees) | | -14.9, -1.0 | 3.9, 6.4 | 7.0, 4.3 | -14.3, -1.3 | -18.4, 0.0 | `loop` bench |
| Loop run, CPU-minutes on one core | | 45.7 | 45.5 | 47.1 | 59.9 | 48.6 | `loop` bench |

The `loop` bench at tt runs the whole transistor deck (440 FinFETs, every leaf block) for
84 reference cycles: 134,417 time steps of at most 2.5 ps, in 45.7 CPU-minutes on one core,
against the 25 minutes that the plan budgets. At ff_cold ngspice gave up at 2.5 ps, and the
bench ran again with 2 ps steps. The whole CI run took 67 minutes on eight cores, against the
30 minutes aimed at, because the five loop runs take 46 to 60 minutes each. At ss_hot and ss_cold the 84 cycles end before
the phase error has settled (the last 20 cycles still spread 2.7 and 5.2 degrees), so those
corners stay open. `doc/plots/lock_tt.png` shows the tt run's phase error cycle by cycle, and
`doc/plots/ring_tuning_tt.png` the ring's 32 bands at tt.

The rows of the specification that no bench measures yet are listed, with their reasons, in
`signoff/pending`, which the test command prints.

## Running it

You need ngspice 45 with the ASAP7 models under `$PDK_ROOT`, Python 3.11 with NumPy, and
`signoff`, the sign-off command installed on the design machines. Only a run that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`.

The main job closes the loop on transistors at tt and prints lock and power:

    make loop

The tests (pytest, then the whole sign-off run, then the open items) run with:

    make test

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

Other targets: `make ring CORNER=ss_cold` runs the ring bench at one corner, and
`make tb-rcpd` runs one block's own bench (`benches/tb_rcpd.sp`) at tt.

## Layout of the tree

| Folder | Contents |
|---|---|
| `blocks/` | one leaf subcircuit a file, and `kasro.sp`, the closed loop |
| `benches/` | plain ngspice benches of single blocks |
| `behav/` | behavioural views of the ring, the dividers and the detector path |
| `kasro/` | the bench runner, the measurements, the loop filter placement and the command benches |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | block notes, the closed-loop note and the design review |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
