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

Figures of `bash .ci/run` on a clean clone of commit 0e1b9f3 with an empty HOME, 2026-12-23, on 8
cores with nothing else running, every point of a bench at once. The nowvane configuration gave
SIGNOFF FAIL: 29 of its 31 specification items passed and all three faults were caught.
tt sample 4's model point failed when a hot-started TC run at −40 C found no operating point (F91),
so tc_box_mismatch and supply_sens_mismatch lacked one of their six samples. Commit 1669ecc, after
this run, starts such a run from EN rising as a cold start does. It has a known-answer test, and the
failed run repeated alone with that sample's header and state converged; it has not been through a
whole CI run. fvc_core gave SIGNOFF PASS with its layout fault caught. The loop and model rows simulate the drawn FVC core from its extraction and every
other cell from its schematic with estimated wire loads. Each loop and model point measures its own
blocks in its own run folder and uses the codes that the RTL calibration found against the model
fitted in that point: tt band 1, R_N 141, C_S 50; ss band 0, R_N 116, C_S 22; ff band 2, R_N 183,
C_S 86. The OTA takes the V-I converter's SENSE as its reference (doc/supply.md), and IOTA's beta
multiplier keeps M_B2 out of triode at every corner (F92).

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.963 MHz | 63.948 MHz | 64.026 MHz | transistor loop, extracted core | met |
| Frequency at −40 and 125 C (±1.5%) | 63.750 / 63.706 MHz | 63.612 / 63.728 MHz | 63.751 / 63.612 MHz | transistor loop, extracted core | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.631 / 0.711 V | 0.547 / 0.582 / 0.664 V | 0.668 / 0.701 / 0.779 V | transistor loop, extracted core | met |
| Spur at 4 MHz (≤ −35 dBc) | -62.6 / -66.0 / -59.9 dBc | -70.3 / -53.0 / -57.9 dBc | -71.3 / -59.6 / -66.8 dBc | transistor loop, extracted core | met |
| Power (≤ 400 µW at typical) | 125.6 µW at 27 C | 91.0 µW at 27 C | 163.8 µW at 27 C | transistor loop, extracted core | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 4.3 / 3.6 / 4.3% | 6.8 / 6.0 / 6.2% | 4.0 / 3.2 / 7.1% | model and transistor loop | met |
| Settling: drift within the measured window (≤ 0.1%) | 0.040 / 0.030 / 0.025% | 0.007 / 0.048 / 0.048% | 0.012 / 0.022 / 0.016% |  | met |
| Duty cycle, stretch (45 to 55%) | 51.1 / 51.8 / 52.4% | 48.4 / 49.9 / 50.7% | 52.2 / 52.7 / 53.2% | transistor loop, extracted core | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 24.2 ppm/C | 28.4 ppm/C | 43.5 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 23.2, 25.4, 23.6, no figure, 24.1, 23.3 ppm/C |  |  | balance bench, extracted core, 7 temperatures | met at the samples that gave a figure; tt sample 4 gave none (F91) |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.25 %/V | 0.52 %/V | 0.28 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply figure's resolution (≤ 0.05 %/V) | 0.021 %/V | 0.016 %/V | 0.016 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, three mismatch samples at tt, ss and ff (≤ 1 %/V) | 0.27, 0.26, 0.09 %/V | 0.59, 0.42, 0.42 %/V | 0.28, 0.30, 0.10 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.27, 0.26, 0.09, no figure, 0.27, 0.28 %/V |  |  | balance bench, extracted core, reltol 1e-5 | met at the samples that gave a figure; tt sample 4 gave none (F91) |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 223 kHz; 69.3° | 182 kHz; 72.1° | 318 kHz; 63.4° | fitted model | met |
| Bandwidth and phase margin, three mismatch samples at ss and ff | | 182, 152, 207 kHz; 72.6, 74.2, 70.8° | 283, 294, 311 kHz; 65.6, 65.2, 63.8° | fitted model | met |
| Enable to within 0.5% (≤ 200 µs) | 182.7 µs | 182.9 µs | 182.8 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.34% | 0.36% | 0.38% | model | met |
| Period jitter, rms (≤ 60 ps at the slow corner), estimate | 4.29 ps at 27 C | 7.09 ps at 125 C | 3.16 ps at −40 C | ring ISF from charge kicks and .noise, schematic ring | met |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 over 64 cases | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.49 / 0.29 ns slow, 10.85 / 0.09 ns fast | | | flow/run.py | met |
| Area of the analog blocks (reported) | 49,476 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

Each loop point settles for 3 µs from a start 1% fast of lock and measures over the next
microsecond; the window may move on by 1 µs twice while the drift between its halves is over 0.1%,
and none of the nine points needed to. Every node of the loop deck starts from its own state, and
no loop point's log showed gmin or source stepping (F90). C_F in the loop (the OTA's capacitor and
its pass gate) was 6.717 pF at tt, 7.321 pF at ss and 6.112 pF at ff.

Every balance run, those of the TC trim and the TC sweep included, runs at reltol 1e-5 and must
agree to 20 ppm with itself four periods earlier; one that has not converged continues from its own
last state (F86, F91). The supply ends are clocked within 0.02% of their own balance, and every
supply figure prints its resolution and its terms (doc/supply.md). The mismatch samples do not run
the jitter estimate, and those at ss and ff not the TC sweep, which no sample row reads there.

The jitter is an estimate, because ngspice has no periodic noise analysis. The model bench kicks each
ring node and VRING with 30 charges of 1 fC in one transient at 200 steps a cycle to get its impulse
sensitivity, then runs `.noise` at 20 bias points of the cycle with each node's injected noise
weighted by that sensitivity. The datasheet gives the method and what it leaves out, and
doc/plots/phase_noise.png the phase noise by source at tt.

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.009,
−0.052, 0 mV), the V-I converter's start-up from EN at 1.14 V and −40 C (5.43, 8.48, 4.58 µs,
against one reference cycle, 30.5 µs, with SENSE within 20 mV of VREF at the end), the last CLK_OUT
pulse before a stop (99.78, 99.92, 99.83% of a whole one), the first after a restart (100.11,
100.74, 99.95%) and the OTA's G_m at its design bias (3.08, 2.80, 3.25 µS against 2.2 to 3.8 µS),
the row that fault_circuit_model is aimed at.

Outside CI, on the FVC core as the sign-off extracts it and on earlier circuits: the crossings of
the ranges (doc/crossings.md), finding D1's four loops (doc/d1.md), two corners that the limits don't
name (doc/other_corners.md, the second of them ss, 27 C, 1.26 V with bcs passives, finding D19), and
the short wake (finding D9, in doc/design_review.rst). Only the held-out corner of D19 was run on
the OTA's SENSE reference, and none of them since F92.

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
drawn ring and its band coverage (the locked row ring_cover), review finding D13, the first pulse
after a restart when EN_OUT rises within a few picoseconds of the output buffer's latch (review case
3), the block figures missed at the crossings of the ranges, and the CI's minutes and CPU.

The run took 83 minutes against the 30 that the architecture budgets and the 41 of the review: the
specification's rows 80 minutes (4,817 s) and the faults 2.5 (150 s), with fvc_core's check beside
them. Its CPU was 566 core-minutes by bash's `times` over .ci/run's children and 636 by /proc/stat
for the whole machine, against 285 at the review. With every point at once the loop points took
22.4 to 29.8 minutes (their block benches, fit and calibration 12.5 to 14.9, the closed loop 7.1 to
16.3), the full model points 24.8 to 39.8 and the ss and ff samples 14.5 to 18.6. Balance runs are
still most of it (F91).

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
