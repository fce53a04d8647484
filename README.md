# Nowvane-Clock

Nowvane is a crystal-less 64 MHz frequency-locked loop (FLL) that clocks the always-on domain of a
battery-powered system on chip, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), designed at transistor
level. A switched-capacitor frequency-to-voltage converter (FVC) sets the output at
F = N/(R_REF·C_S), with N = 16 and R_REF·C_S = 250 ns. The loop compares the charge that C_S takes
each FVC period with a current V_REF/R_REF and trims the ring until they balance, so V_REF divides out.
R_REF is rppd in series with an 8-bit share of rhigh, whose temperature coefficients cancel, and a
5-bit fine trim of about 0.04% a step at the foot of R_P (doc/rp_trim.md). C_S is a 7-bit MIM bank. The FVC's switch-and-capacitor core is drawn (layout/fvc_core.py), signed off
alone on its extraction, and simulated from that extraction in every loop and model row.
Control logic in SystemVerilog starts, calibrates and watches the loop, and a sampled model of the
loop, fitted to the block benches at each corner, serves integrators and the logic's own bench.
doc/datasheet.md is the integrator's datasheet, and integration/nowvane_sequences.py holds the
register sequences to replay on the host port.

```
 VDD ─┬─ vref_div ── VREF = VDD/2 (gates only) ─────────┬──────────────────────────────┐
      │                                                 │                              │ VPRE = VREF
      └─ vi_conv: R_P + R_T (RP) + β·R_N (RN)           │                              ▼
           ├── IFVC = V(SENSE)/R_REF ───────────────► fvc_core ── VH ──► ota (C_F) ── VCNTRL ──► ring ── RO ─┬─► outbuf ─► CLK_OUT 64 MHz
           ├── SENSE (the OTA's reference) ─────────────────────────────────▲ (+)       (pass PMOS, 5 stages,│      (EN_OUT)
           └── IOTA (constant-gm bias) ─────────────────────────────────────┘ (bias)
                                                      ▲ PH1 PH2 PHS PRE                   BAND)            └─► div16 ─ D2 D4 D8 D16 = CLK_DIV
                                                      └──────── fvc_phases ◄────────────────────────────────────────┘
 rtl/nowvane_ctrl: registers (clk_bus), sequencer and calibration (clk_ref 32.768 kHz), monitor (CLK_DIV)
        ──► EN_VI EN_AMP PRESET HOLD EN_RING EN_OUT BAND RN (one-hot RNC, RNF) CS RP
```

## Results

Figures of `bash .ci/run` on a clean clone of commit 006803f with an empty HOME, 2026-12-23, on 8
cores, every point of a bench at once and nothing else running beside it. The nowvane configuration
gave SIGNOFF PASS: all 38 of its specification items passed and all three faults were caught; fvc_core
gave SIGNOFF PASS with its layout fault caught. The loop and model rows simulate the drawn FVC core
from its extraction and every other cell from its schematic with estimated wire loads. Each loop
and model point measures its own blocks in its own run folder and uses the codes that the RTL
calibration found against the model fitted in that point. A loop point then anchors the model to a
balance run at those codes and calibrates again (F98): tt band 1, R_N 141, C_S 50, R_P 15; ss band 0,
R_N 116, C_S 22, R_P 13; ff band 2, R_N 182, C_S 86, R_P 19. The OTA takes the V-I converter's SENSE
as its reference (doc/supply.md). The closed loop's deck damps the trapezoidal rule (xmu 0.45),
without which one or two loop points of each CI run stopped on a timestep too small (F103, F104).

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.984 MHz | 64.026 MHz | 63.968 MHz | transistor loop, extracted core | met |
| Frequency after both trims, 27 C (64 MHz ±0.1%, freq_fine_27c) | 63.984 MHz | 64.026 MHz | 63.968 MHz | transistor loop, extracted core | met |
| Frequency at −40 and 125 C (±1.5%) | 63.768 / 63.738 MHz | 63.684 / 63.803 MHz | 63.679 / 63.555 MHz | transistor loop, extracted core | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.631 / 0.711 V | 0.546 / 0.582 / 0.664 V | 0.668 / 0.701 / 0.780 V | transistor loop, extracted core | met |
| Spur at 4 MHz (≤ −35 dBc) | −57.7 / −67.6 / −66.1 dBc | −68.4 / −50.9 / −63.8 dBc | −67.4 / −58.7 / −59.8 dBc | transistor loop, extracted core | met |
| Power (≤ 400 µW at typical) | 127.4 µW at 27 C | 93.9 / 92.7 / 89.8 µW | 166.5 / 165.7 / 162.3 µW | transistor loop, extracted core | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 3.8 / 3.7 / 4.3% | 8.0 / 6.1 / 5.3% | 3.0 / 3.5 / 3.7% | model and transistor loop | met |
| Settling: drift within the measured window (≤ 0.1%) | 0.023 / 0.037 / 0.012% | 0.026 / 0.055 / 0.042% | 0.016 / 0.024 / 0.031% |  | met |
| Duty cycle, stretch (45 to 55%) | 51.1 / 51.9 / 52.4% | 48.4 / 49.9 / 50.7% | 52.2 / 52.7 / 53.1% | transistor loop, extracted core | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 23.7 ppm/C | 28.7 ppm/C | 41.4 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 25.1, 23.9, 24.3, 24.3, 23.1, 24.7 ppm/C |  |  | balance bench, extracted core, 7 temperatures | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.25 %/V | 0.54 %/V | 0.27 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply figure's resolution (≤ 0.05 %/V) | 0.028 %/V | 0.015 %/V | 0.020 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, three mismatch samples at tt, ss and ff (≤ 1 %/V) | 0.36, 0.40, 0.06 %/V | 0.52, 0.70, 0.23 %/V | 0.37, 0.46, 0.09 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.36, 0.40, 0.06, 0.24, 0.33, 0.21 %/V |  |  | balance bench, extracted core, reltol 1e-5 | met |
| R_P fine trim: largest step (≤ 0.05%); range (≥ 1%); TC shift across codes (±2 ppm/C) | 0.040%; 1.23%; 0.05 ppm/C | 0.039%; 1.20%; −0.36 ppm/C | 0.042%; 1.26%; 0.35 ppm/C | benches/vi_rp.sp, schematic | met, monotonic at every corner |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 221 kHz; 69.4° | 173 kHz; 72.6° | 307 kHz; 63.9° | fitted model | met |
| Bandwidth and phase margin, three mismatch samples at ss and ff | | 163, 179, 229 kHz; 75.7, 72.3, 69.2° | 253, 333, 302 kHz; 67.5, 62.3, 64.3° | fitted model | met |
| Enable to within 0.5% (≤ 200 µs) | 182.8 µs | 183.0 µs | 182.9 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.35% | 0.34% | 0.38% | model | met |
| Period jitter, rms (≤ 60 ps at the slow corner), estimate | 4.31 ps at 27 C | 7.03 ps at 125 C | 3.16 ps at −40 C | ring ISF from charge kicks and .noise, schematic ring | met |
| CLK_OUT pulse while EN_OUT sweeps ±10 ps of the sampling edges (98 to 102%) | 99.995 to 100.005% | 99.994 to 100.006% | 99.717 to 100.289% | bench gate, schematic | met |
| First count after the longest short wake, 125 C, SENSE ±1.8 mV (≤ 9 counts, wake_first_count) | 0.56 | 0.41 | 1.12 | bench droop, schematic ring and OTA, FVC stand-in; `signoff sim` at c866661 (tt, ss) and 9b2bb04 (ff), not CI | met |
| Short wake, EN_RING to within 0.5% (≤ 30.5 µs, wake_recover) | 3.2 µs | 2.1 µs | 4.1 µs | same | met |
| Short wake, V_CNTRL at the restart off its held value, printed (53 mV, wake_droop) | 18.7 mV | 6.2 mV | 53.005 mV | same | printed, 5 µV over at ff (F106) |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.14 / 0.30 ns slow, 10.71 / 0.10 ns fast | | | flow/run.py | met |
| Area of the analog blocks (reported) | 55,072 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

Each loop point settles for 3 µs from a start 1% fast of lock and measures over the next
microsecond; the window may move on by 1 µs twice while the drift between its halves is over 0.1%,
and none of the nine points needed to. Every node of the loop deck starts from its own
state, and no loop point's log showed gmin or source stepping (F90).

Every balance run, those of the TC trim and the TC sweep included, runs at reltol 1e-5 and must
agree to 20 ppm with itself four periods earlier; one that has not converged continues from its own
last state (F86, F91). A hot start holds the FVC's nodes and gives the others as a first guess to the
operating point, so no hot start found the V-I converter stalled (F93). The supply ends are clocked
within 0.02% of their own balance, and every supply figure prints its resolution and its terms
(doc/supply.md). The mismatch samples do not run the jitter estimate, and those at ss and ff not the
TC sweep, which no sample row reads there.

The jitter is an estimate, because ngspice has no periodic noise analysis. The model bench kicks each
ring node and VRING with 30 charges of 1 fC in one transient at 200 steps a cycle to get its impulse
sensitivity, then runs `.noise` at 20 bias points of the cycle with each node's injected noise
weighted by that sensitivity. The datasheet gives the method and what it leaves out, and
doc/plots/phase_noise.png the phase noise by source at tt.

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.052 mV
at worst), the V-I converter's start-up from EN at 1.14 V and −40 C (4.58 to 8.48 µs, against one
reference cycle, 30.5 µs), the last CLK_OUT pulse before a stop (99.94% at worst) and the first after
a restart (99.95% at worst), the OTA's G_m on its ideal bias of then (2.80 to 3.25 µS against 2.2 to
3.8 µS), and the R_P trim's rows above. Since finding D20 the OTA bench runs on
the V-I converter's own IOTA and SENSE, and bench gain reads the loop's bandwidth and phase margin
from its measured blocks (rows gain_bw and gain_pm, the first of them the row that
fault_circuit_model is aimed at). No CI run has read these yet.
The short wake's rows were run with `signoff sim` after that CI run (doc/droop.md).

Outside CI: the R_P trim's design figures (doc/rp_trim.md), the output gate's time between cut pulses (doc/gate.md), the
crossings of the ranges (doc/crossings.md), finding D1's four loops (doc/d1.md) and two corners that
the limits don't name (doc/other_corners.md). The last three were run on earlier circuits. The
parameter sets in tests/cases/model_*.json, which the logic bench runs on, predate F92 and the R_P
trim, so the logic bench uses the model's default R_P law.

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
drawn ring and its band coverage (the locked row ring_cover), review finding D13, the block figures
missed at the crossings of the ranges, and the CI's minutes and CPU.

The run took 93 minutes against the 30 that the architecture budgets and the 41 of the review, and
.ci/run exited 0: the specification's rows 89 minutes (5,337 s) and the faults 4.3 (261 s), with
fvc_core's check beside them. Its CPU was 695 core-minutes by bash's `times` over .ci/run's children
and 696 by /proc/stat for the whole machine, against 285 at the review and the 240 that a 2-core
machine's 120 minutes allow. With every point at once the loop points took 22.7 to 39.7 minutes,
three anchors each at ss and ff (F98), the model points 20.3 to 29.8, and the new droop bench 5.4 to
5.5 a point.

## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from
`requirements.txt`, with cocotb for the logic bench) and the work, on a machine with the tools below:

    make loop     # the typical closed loop at 27 C on transistors and the extracted FVC core: fit, RTL calibration, the loop and its step; prints its figures
    make test     # what CI runs: the known-answer tests, the layout, then `signoff run` of the FVC core and of the IP, whole

Other targets: `make layout` (the FVC core's GDS and its picture), `make logic` (the
logic bench), `make synth` (Yosys on the RTL), `make behavioural` (the loop with every block ideal),
`make plots` (tuning curves, lock transient and phase noise by source). These run outside CI on the
FVC core as the sign-off extracts it (`make extract`): `make cases` (the model's parameter sets of
tt, ss and ff in tests/cases/), `make crossings` (doc/crossings.md), `make d1` (finding D1's four
loops, doc/d1.md) and `make wake` (the short wake on transistors, finding D9). `make d12` measures
finding D12 on the ss model point of the last sign-off run.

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
| scripts/jitter.py | the period jitter estimate: the ring's ISF from charge kicks, .noise at its bias points |
| scripts/loop_run.py | the whole transistor deck: settle, measure, then the +8 LSB C_S step |
| scripts/logic_bench.py | the logic bench (reset test and cocotb cases) and the RTL calibration for the benches |
| scripts/model_cases.py | writes tests/cases/model_CORNER.json |
| scripts/area.py | the analog blocks' area: the drawn core's, the others' estimated from their devices |
| scripts/crossings.py | each block's shortest bench at the crossings of the ranges (doc/crossings.md), outside CI |
| scripts/balance_case.py | writes tests/cases/balance_ss_periods.json from recorded balance runs |
| measure/ | frequency, duty, box-method TC, spur, step comparison and period jitter, with known-answer tests in tests/ |
| signoff/ | the configurations (nowvane.toml, fvc_core.toml), the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst, failures.md, logic.md, supply.md, crossings.md, d1.md, other_corners.md, plots/ |
