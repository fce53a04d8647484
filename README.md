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

Figures of `bash .ci/run` on a clean clone of commit 5f62a49 with an empty HOME, 2026-12-22, on 8
cores, with every point of a bench running at once and no other simulation on the machine. Both
configurations gave SIGNOFF PASS: nowvane met all 26 of its specification items and caught its three
faults, and fvc_core passed alone with its layout fault caught. The loop and model rows simulate the
drawn FVC core from its extraction and every other cell from its schematic with estimated wire loads. Each
loop point uses the codes that the RTL calibration found against the model fitted in the same run:
tt band 1, R_N 144, C_S 50; ss band 0, R_N 114, C_S 22; ff band 2, R_N 176, C_S 87.

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.863 MHz | 63.988 MHz | 63.983 MHz | transistor loop, extracted core | met |
| Frequency at −40 and 125 C (±1.5%) | 63.614 / 63.599 MHz | 63.724 / 63.740 MHz | 63.671 / 63.585 MHz | transistor loop, extracted core | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.632 / 0.712 V | 0.546 / 0.582 / 0.664 V | 0.668 / 0.701 / 0.780 V | transistor loop, extracted core | met |
| Spur at 4 MHz (≤ −35 dBc) | −58.0 / −64.2 / −69.1 dBc | −61.0 / −54.4 / −57.8 dBc | −59.4 / −61.4 / −63.2 dBc | transistor loop, extracted core | met |
| Power at typical (≤ 400 µW) | 125.4 µW at 27 C | (90.7 µW) | (163.4 µW) | transistor loop, extracted core | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 4.7 / 5.8 / 3.5% | 3.5 / 4.5 / 5.0% | 8.5 / 7.7 / 3.8% | model and transistor loop | met |
| Duty cycle, stretch (45 to 55%) | 51.0 / 51.9 / 52.4% | 48.4 / 50.0 / 50.6% | 52.1 / 52.7 / 53.2% | transistor loop, extracted core | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 22.5 ppm/C | 29.9 ppm/C | 37.3 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, stretch (≤ 25 ppm/C) | 22.5 ppm/C | 29.9 ppm/C | 37.3 ppm/C | same runs | printed, missed at ss and ff |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 24.8, 28.4, 23.9, 23.7, 25.0, 25.2 ppm/C | | | balance bench, extracted core | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.33 %/V | 0.84 %/V | 0.33 %/V | balance bench, extracted core | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.08, 0.44, 0.41, 0.68, 0.09, 0.65 %/V | | | balance bench, extracted core | met |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 194 kHz; 71.2° | 124 kHz; 76.0° | 249 kHz; 67.8° | fitted model | met |
| Enable to within 0.5% (≤ 200 µs), from the CTRL write at the worst clk_ref phase | 182.7 µs | 182.9 µs | 182.8 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.40% | 0.39% | 0.45% | model | met |
| Period jitter, rms (≤ 60 ps at the slow corner), estimate | 4.48 ps at 27 C | 7.11 ps at 125 C | 3.16 ps at −40 C | ring ISF from charge kicks and .noise, schematic ring | met |
| Period jitter, six mismatch samples at tt, estimate | 4.35, 4.32, 4.26, 4.29, 4.35, 4.35 ps | | | same method | printed |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 over 58 cases | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.51 / 0.25 ns slow, 10.85 / 0.08 ns fast | | | flow/run.py, 5,955 cells besides fill | met |
| Area of the analog blocks (reported) | 49,139 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

Each loop point settles for 3 us from a start 1% fast of lock and measures over the next microsecond.
The drift between the halves of that window (settle_drift_pct) was 0.013 to 0.065% in magnitude.

The jitter is an estimate, because ngspice has no periodic noise analysis. The model bench kicks each
ring node and VRING with 30 charges of 1 fC in one transient at 200 steps a cycle to get its impulse
sensitivity, then runs `.noise` at 20 bias points of the cycle with each node's injected noise
weighted by that sensitivity. The datasheet gives the method and what it leaves out, and
doc/plots/phase_noise.png the phase noise by source at tt.

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.009,
−0.052, 0 mV), the V-I converter's start-up from EN at 1.14 V and −40 C (5.06, 5.75, 4.44 µs,
against one reference cycle, 30.5 µs, with SENSE within 20 mV of VREF at the end), the last CLK_OUT
pulse before a stop (99.78, 99.92, 99.83% of a whole one) and the first after a restart (100.11,
100.74, 99.95%). The drawn FVC core alone (`signoff run signoff/fvc_core.toml`, in the same run)
gave SIGNOFF PASS: no DRC error, an LVS match, and C_S steps within 0.070, 0.057 and 0.057 LSB of
their weight at tt, ss and ff (limit 0.5), with its planted layout fault caught by LVS. The
crossings of the ranges, run outside CI, are in doc/crossings.md (on the schematics), and finding
D1's four loops (`make d1`) in doc/d1.md; neither was run again after the mends of F64 to F67.

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
drawn ring and its band coverage (the locked row ring_cover), the review's findings D7 to D14, the
first pulse after a restart at V_CNTRL 0.3 V (review case 3), the block figures missed at the
crossings of the ranges, and the CI's minutes.

The run took 70 minutes against the 30 that the architecture budgets (failure note F44): the
specification's rows 49 minutes (2,950 s), the faults 20 (1,224 s). Nothing else simulated on the
machine during the run, and the work tree saw only text edits and a lint of a few seconds. With
every point at once the loop points took 15.2 to 18.6 minutes (the closed loop 8.8 to 18.1 of them),
the model points at the corners 8.9 to 10.5 (the jitter estimate 3.4 to 3.6 of them), the six
mismatch samples 21.0 to 26.9 (each measures its own blocks), the logic bench 9.7 and the flow 15.3,
so every loop and model point finished within half of its bench's 60 minutes. The overrun against
30 minutes is the closed loop on transistors (its 6 us at the charge tolerance that the divider
needs, F40) and the balance runs (about 80 s each at reltol 1e-4, which the TC's accuracy needs,
F43): eight for each corner's or sample's block benches and nine more in each model point. F44
records what was tried. The review of the built IP measured 28 minutes for commit 7b84343 on a
clean clone with nothing else running, with loop points of 7.1 to 7.8 minutes. Those points took
about twice as long here, and we have not found the cause.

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
| measure/ | frequency, duty, box-method TC, spur, step comparison and period jitter, with known-answer tests in tests/ |
| signoff/ | the configurations (nowvane.toml, fvc_core.toml), the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst, failures.md, logic.md, crossings.md, d1.md, plots/ |
