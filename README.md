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

RESULTS_TABLE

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
