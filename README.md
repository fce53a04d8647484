# Nowvane-Clock

Nowvane is a crystal-less 64 MHz frequency-locked loop (FLL) that clocks the always-on domain of a
battery-powered system on chip, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), designed at transistor
level. A switched-capacitor frequency-to-voltage converter (FVC) sets the output at
F = N/(R_REF·C_S), with N = 16 and R_REF·C_S = 250 ns. The loop compares the charge that C_S takes
each FVC period with a current V_REF/R_REF and trims the ring until they balance, so V_REF divides out.
R_REF is rppd in series with an 8-bit share of rhigh, whose temperature coefficients cancel, and C_S is
a 7-bit MIM bank. The FVC's switch-and-capacitor core is drawn (layout/fvc_core.py), signed off
alone on its extraction, and simulated from that extraction in every loop and model row.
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

Figures of `bash .ci/run` on a clean clone of commit 7cec4be with an empty HOME, 2026-12-21, on 8
cores. The loop and model rows simulate every cell from its schematic with estimated wire loads; the
drawn FVC core is signed off alone on its extraction. Each loop point uses the codes that the RTL
calibration found against the model fitted in the same run: tt band 1, R_N 136, C_S 58; ss band 0,
R_N 127, C_S 19; ff band 2, R_N 175, C_S 106. That run ended in SIGNOFF FAIL. Its loop points at tt
and ss −40 C did not start (failure note F58), and the model missed the transistors' step by 31.0%
and 27.5% at ff −40 and 125 C (F59). Both were mended after it (commit 3fc6754). The −40 C loop
points at tt and ss then ran alone with the same codes (`build/venv/bin/python scripts/bench.py loop
--corner tt --temp -40`, and ss), 2026-12-21, and those figures are marked "alone". The F59 figures
were recomputed from the CI run's own step data, and the bandwidths from its fitted parameters.

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.699 MHz | 64.123 MHz | 63.827 MHz | transistor loop, schematic | met |
| Frequency at −40 and 125 C (±1.5%) | 63.618 alone / 63.511 MHz | 64.040 alone / 64.120 MHz | 63.588 / 63.415 MHz | transistor loop, schematic | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 alone / 0.633 / 0.712 V | 0.545 alone / 0.582 / 0.662 V | 0.668 / 0.702 / 0.780 V | transistor loop, schematic | met |
| Spur at 4 MHz (≤ −35 dBc) | −45.3 alone / −49.0 / −63.0 dBc | −40.2 alone / −42.2 / −70.2 dBc | −39.1 / −62.0 / −60.5 dBc | transistor loop, schematic | met |
| Power at typical (≤ 400 µW) | 124.5 µW at 27 C | (90.4 µW) | (162.4 µW) | transistor loop, schematic | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 8.1 alone / 11.8 / 7.3% | 4.2 alone / 8.8 / 3.0% | 12.7 / 3.3 / 5.1% | model (line for G_m, F59) and transistor loop | met after F59 |
| Duty cycle, stretch (45 to 55%) | 51.1 alone / 51.8 / 52.4% | 48.4 alone / 50.0 / 50.7% | 52.2 / 52.6 / 53.1% | transistor loop, schematic | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 28.5 ppm/C | 47.7 ppm/C | 39.2 ppm/C | balance bench, schematic, 7 temperatures | met |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 34.7, 26.9, 34.3, 28.5, 30.5, 30.4 ppm/C | | | balance bench, schematic | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.37 %/V | 0.63 %/V | 0.36 %/V | balance bench, schematic | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.15, 0.32, 0.23, 0.85, 0.08, 0.68 %/V | | | balance bench, schematic | met |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 198 kHz; 71° | 110 kHz; 77° | 292 kHz; 65° | fitted model (line for G_m) | met |
| Enable to within 0.5% (≤ 200 µs), from the CTRL write at the worst clk_ref phase | 182.7 µs | 182.9 µs | 182.8 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.88% | 0.15% | 0.77% | model | printed |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 over 49 cases | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.49 / 0.27 ns slow, 10.84 / 0.09 ns fast | | | flow/run.py, 6,115 cells | met |
| Period jitter at the slow corner (≤ 60 ps) | | | | | not built (pending) |
| Area of the analog blocks (reported) | 49,139 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE, the V-I
converter's start-up from EN at 1.14 V and −40 C (one reference cycle, 30.5 µs, at most, and SENSE
within 20 mV of VREF at the end), the last CLK_OUT pulse before a stop (99.78, 99.92, 99.83% of a
whole one) and the first after a restart (100.11, 100.74, 99.95%). The drawn FVC core alone
(`signoff run signoff/fvc_core.toml`) passed DRC, LVS and its C_S step row in that run, 0.067, 0.058
and 0.060 LSB against 0.5 at tt, ss and ff, but its planted layout fault's build failed, because
`make layout` then ran the extraction's match. Without it (commit 91f907c) the same command gave
SIGNOFF PASS with the fault caught by LVS. The crossings of the ranges, run outside CI, are in doc/crossings.md,
and finding D1's four loops (`make d1`) in doc/d1.md.

That run took more than 105 minutes on 8 cores (its faults were still running then), against the
30 minutes that the architecture budgets:
loop points ran 22 to 26 minutes and model points 22 to 35, each refitting the model from eight
balance runs at reltol 1e-4 (failure note F44). The loop and model benches' limits are 60 minutes
since then, and the model bench runs its TC and supply points three at once.

## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from
`requirements.txt`, with cocotb for the logic bench) and the work, on a machine with the tools below:

    make loop     # the typical closed loop at 27 C on transistors and the extracted FVC core: fit, RTL calibration, the loop and its step; prints its figures
    make test     # what CI runs: the known-answer tests, the layout, then `signoff run` of the FVC core and of the IP, whole

Other targets: `make layout` (the FVC core's GDS and its picture), `make logic` (the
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
