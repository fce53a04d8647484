# Nowvane-Clock

Nowvane is a crystal-less 64 MHz frequency-locked loop (FLL) that clocks the always-on domain of a
battery-powered system on chip, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), designed at transistor
level. A switched-capacitor frequency-to-voltage converter (FVC) sets the output at
F = N/(R_REF·C_S), with N = 16 and R_REF·C_S = 250 ns. The loop compares the charge that C_S takes
each FVC period with a current V_REF/R_REF and trims the ring until they balance, so V_REF divides out.
R_REF is rppd in series with an 8-bit share of rhigh, whose temperature coefficients cancel, and C_S is
a 7-bit MIM bank. The FVC's switch-and-capacitor core is drawn (layout/fvc_core.py) and signed off
alone on its extraction; the loop and model figures still simulate its schematic (failure note F56).
Control logic in SystemVerilog starts, calibrates and watches the loop, and a sampled model of the
loop, fitted to the block benches at each corner, serves integrators and the logic's own bench.
doc/datasheet.md is the integrator's datasheet, and integration/nowvane_sequences.py holds the
register sequences to replay on the host port.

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

Figures of `bash .ci/run` (so `signoff run signoff/nowvane.toml`, whole) on a clean clone of commit
dcc9928 with an empty HOME, 2026-12-21, on 8 cores. Every cell is simulated from its hand-written
schematic (nothing is drawn yet). Each loop point uses the codes that the RTL calibration found
against the model fitted in the same run: tt band 1, R_N 149, C_S 55; ss band 0, R_N 122, C_S 18;
ff band 2, R_N 190, C_S 102. The verdict is SIGNOFF OPEN: what fails is on `signoff/pending`.

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.757 MHz | 64.197 MHz | 63.986 MHz | transistor loop | met |
| Frequency at −40 and 125 C (±1.5%) | 63.600 / 63.627 MHz | 64.144 / 64.079 MHz | 63.767 / 63.594 MHz | transistor loop | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.632 / 0.712 V | 0.545 / 0.582 / 0.662 V | 0.668 / 0.701 / 0.779 V | transistor loop | met |
| Spur at 4 MHz (≤ −35 dBc) | −46.3 / −49.5 / −72.3 dBc | −41.5 / −41.1 / −85.3 dBc | −44.6 / −61.9 / −65.3 dBc | transistor loop | met |
| Power at typical (≤ 400 µW) | 124.2 µW at 27 C | (90.3 µW) | (162.6 µW) | transistor loop | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 5.7 / 12.2 / 5.0% | 5.7 / 10.9 / 8.9% | 8.2 / 5.3 / 3.9% | model and transistor loop | met |
| Duty cycle, stretch (45 to 55%) | 51.1 / 51.9 / 52.4% | 48.5 / 50.0 / 50.8% | 52.1 / 52.7 / 53.1% | transistor loop | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 24.6 ppm/C | 35.6 ppm/C | 37.5 ppm/C | balance bench on transistors, 7 temperatures | met |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 27.7, 26.6, 24.0, 21.7, 24.8, 23.6 ppm/C | | | balance bench on transistors | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.79 %/V | 1.22 %/V | 0.62 %/V | balance bench on transistors | not met at ss (pending, failure note F43) |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.55, 0.90, 0.49, 1.07, 0.82, 1.14 %/V | | | balance bench on transistors | not met (pending, F43) |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 224 kHz; 70° | 142 kHz; 76° | 269 kHz; 68° | fitted model | met |
| Enable to within 0.5% (≤ 200 µs), from the CTRL write at the worst clk_ref phase | 183.0 µs | 182.9 µs | 182.8 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.38% | 0.09% | 0.51% | model | printed |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 over 46 cases | | | RTL in Icarus | met |
| Period jitter at the slow corner (≤ 60 ps) | | | | | not built (pending) |
| OpenROAD flow: violations, setup and hold slack | | | | | not built (pending) |

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.009,
−0.036, −0.001 mV against ±1 mV); the V-I converter's start-up from EN at 1.14 V and −40 C (5.1, 5.8,
4.4 µs against one reference cycle, 30.5 µs); the last CLK_OUT pulse before a stop (99.78, 99.92,
99.83% of a whole one) and the first after a restart (100.11, 100.74, 99.95%), at least 95%. Both
planted faults were caught. The crossings of the ranges, run outside CI, are in doc/crossings.md, and
finding D1's four loops (`make d1`) in doc/d1.md.

The whole of `.ci/run` took 55 minutes on 8 cores (the rows 43 minutes with every point at once, the
faults 12), against the 30 minutes that the architecture budgets: loop points ran 15 to 18 minutes
and model points 12 to 14, each refitting the model from eight balance runs (failure note F44).


## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from
`requirements.txt`, with cocotb for the logic bench) and the work, on a machine with the tools below:

    make loop     # the typical closed loop on transistors: fit, RTL calibration, the loop and its step; prints its figures
    make test     # what CI runs: the known-answer tests, the layout, then `signoff run` of the FVC core and of the IP, whole

Other targets: `make layout` (the FVC core's GDS, its picture and its LVS netlist), `make logic` (the
logic bench), `make synth` (Yosys on the RTL), `make cases` (the
model's parameter sets of tt, ss and ff in tests/cases/), `make d1` (finding D1's four loops),
`make behavioural` (the loop with every block ideal), `make plots`.

## Tools this project needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), whose ngspice models
  and OSDI files the decks load (`spice/spiceinit` becomes each run's `.spiceinit`).
- Icarus Verilog 13 and Yosys with read_slang.
- KLayout 0.30 with its Python module (`klayout -zz`), and the kit's KLayout technology, for the
  drawn FVC core.
- OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`) with its ihp-sg13g2 platform, for the
  logic's flow (flow/run.py).
- Python 3 with venv (the Makefile installs numpy, scipy, matplotlib, pytest and cocotb).
- `signoff`, the project's sign-off: `signoff run signoff/nowvane.toml` runs the benches at the three
  corners of the locked limits and holds each figure to the specification, and `signoff run
  signoff/fvc_core.toml` checks the drawn FVC core alone (DRC, LVS with Magic and Netgen, and its
  C_S steps on the extraction). Its last line is its verdict, and only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), so
  the design is not signed off while it says OPEN. `make test` accepts PASS or OPEN, and fails
  otherwise.

## Where things are

| Path | What |
|---|---|
| spice/ | the eight leaf cells and the top level (instances only) |
| layout/ | the FVC core drawn by a klayout.db script, and its picture |
| flow/ | the logic through the stock OpenROAD flow: config, constraints and the script that runs and times it |
| integration/ | the register sequences for integrators (cold start, production calibration, standby, off, STATUS) |
| benches/ | plain ngspice decks: one per block, the balance bench, the closed loop, the review cases |
| rtl/ | the control logic (top nowvane_ctrl); its registers and sequences are in doc/logic.md |
| model/ | the sampled z-domain model of the loop, its fit and its loop analysis |
| scripts/bench.py | the sign-off's benches model, loop and stop |
| scripts/blocks.py | block measurements of one corner for the model's fit, with the balance bench's guards |
| scripts/loop_run.py | the whole transistor deck: settle, measure, then the +8 LSB C_S step |
| scripts/logic_bench.py | the logic bench (reset test and cocotb cases) and the RTL calibration for the benches |
| scripts/model_cases.py | writes tests/cases/model_CORNER.json |
| scripts/area.py | the analog blocks' area: the drawn core's, the others' estimated from their devices |
| scripts/crossings.py | each block's shortest bench at the crossings of the ranges (doc/crossings.md), outside CI |
| measure/ | frequency, duty, box-method TC, spur and step comparison, with known-answer tests in tests/ |
| signoff/ | the configurations (nowvane.toml, fvc_core.toml), the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst, failures.md, logic.md, crossings.md, d1.md, plots/ |
