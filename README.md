# Nowvane-Clock

Nowvane is a crystal-less 64 MHz frequency-locked loop (FLL) that clocks the always-on domain of a
battery-powered system on chip, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), designed at transistor
level. A switched-capacitor frequency-to-voltage converter (FVC) sets the output at
F = N/(R_REF·C_S), with N = 16 and R_REF·C_S = 250 ns. The loop compares the charge that C_S takes
each FVC period with a current V_REF/R_REF and trims the ring until they balance, so V_REF divides out.
R_REF is rppd in series with an 8-bit share of rhigh, whose temperature coefficients cancel, and C_S is
a 7-bit MIM bank. Control logic in SystemVerilog starts, calibrates and watches the loop, and a
sampled model of the loop, fitted to the block benches at each corner, serves integrators and the
logic's own bench.

```
 VDD ─┬─ vref_div ── VREF = VDD/2 (gates only) ─────────┬───────────────┬──────────────┐
      │                                                 │               │ (+)          │ VPRE = VREF
      └─ vi_conv: R_P rppd + β·R_N rhigh (8-bit, RN)    │               ▼              ▼
           ├── IFVC = VREF/R_REF ───────────────────► fvc_core ── VH ──► ota (C_F) ── VCNTRL ──► ring ── RO ─┬─► outbuf ─► CLK_OUT 64 MHz
           └── IOTA (constant-gm bias) ─────────────────────────────────────▲ (−)       (pass PMOS, 5 stages,│      (EN_OUT)
                                                      ▲ PH1 PH2 PHS PRE                   BAND)            └─► div16 ─ D2 D4 D8 D16 = CLK_DIV
                                                      └──────── fvc_phases ◄────────────────────────────────────────┘
 rtl/nowvane_ctrl: registers (clk_bus), sequencer and calibration (clk_ref 32.768 kHz), monitor (CLK_DIV)
        ──► EN_VI EN_AMP PRESET HOLD EN_RING EN_OUT BAND RN (one-hot RNC, RNF) CS
```

## Results

RESULTS_TABLE

## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from
`requirements.txt`, with cocotb for the logic bench) and the work, on a machine with the tools below:

    make loop     # the typical closed loop on transistors: fit, RTL calibration, the loop and its step; prints its figures
    make test     # what CI runs: the known-answer tests, then `signoff run signoff/nowvane.toml`, whole

Other targets: `make logic` (the logic bench), `make synth` (Yosys on the RTL), `make cases` (the
model's parameter sets of tt, ss and ff in tests/cases/), `make d1` (finding D1's four loops),
`make behavioural` (the loop with every block ideal), `make plots`.

## Tools this project needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), whose ngspice models
  and OSDI files the decks load (`spice/spiceinit` becomes each run's `.spiceinit`).
- Icarus Verilog 13 and Yosys with read_slang.
- Python 3 with venv (the Makefile installs numpy, scipy, matplotlib, pytest and cocotb).
- `signoff`, the project's sign-off: `signoff run signoff/nowvane.toml` runs the benches at the three
  corners of the locked limits and holds each figure to the specification. Its last line is its
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list (`signoff/pending`), so the design is not signed off while it says OPEN.
  `make test` accepts PASS or OPEN, and fails otherwise.

## Where things are

| Path | What |
|---|---|
| spice/ | the eight leaf cells and the top level (instances only) |
| benches/ | plain ngspice decks: one per block, the balance bench, the closed loop, the review cases |
| rtl/ | the control logic (top nowvane_ctrl); its registers and sequences are in doc/logic.md |
| model/ | the sampled z-domain model of the loop, its fit and its loop analysis |
| scripts/bench.py | the sign-off's benches model, loop and stop |
| scripts/blocks.py | block measurements of one corner for the model's fit, with the balance bench's guards |
| scripts/loop_run.py | the whole transistor deck: settle, measure, then the +8 LSB C_S step |
| scripts/logic_bench.py | the logic bench (reset test and cocotb cases) and the RTL calibration for the benches |
| scripts/model_cases.py | writes tests/cases/model_CORNER.json |
| scripts/crossings.py | each block's shortest bench at the crossings of the ranges (doc/crossings.md), outside CI |
| measure/ | frequency, duty, box-method TC, spur and step comparison, with known-answer tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design_review.rst, failures.md, logic.md, crossings.md, d1.md, plots/ |
