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

Figures of `bash .ci/run` on a clean clone of commit 8956046 with an empty HOME, 2026-12-22, on 8
cores, with every point of a bench running at once and no other simulation on the machine. Both
configurations gave SIGNOFF PASS: nowvane met all 27 of its specification items and caught its three
faults, and fvc_core passed alone with its layout fault caught. The loop and model rows simulate the
drawn FVC core from its extraction and every other cell from its schematic with estimated wire loads.
Each loop and model point measures its own blocks in its own run folder and uses the codes that the
RTL calibration found against the model fitted in that point: tt band 1, R_N 143, C_S 50; ss band 0,
R_N 114, C_S 22; ff band 2, R_N 179, C_S 87.

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.891 MHz | 63.988 MHz | 63.903 MHz | transistor loop, extracted core | met |
| Frequency at −40 and 125 C (±1.5%) | 63.665 / 63.635 MHz | 63.724 / 63.740 MHz | 63.571 / 63.504 MHz | transistor loop, extracted core | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.632 / 0.712 V | 0.546 / 0.582 / 0.664 V | 0.669 / 0.701 / 0.780 V | transistor loop, extracted core | met |
| Spur at 4 MHz (≤ −35 dBc) | −60.5 / −57.5 / −70.3 dBc | −61.0 / −54.4 / −57.7 dBc | −56.9 / −62.4 / −66.1 dBc | transistor loop, extracted core | met |
| Power at typical (≤ 400 µW) | 125.4 µW at 27 C | (90.7 µW) | (163.2 µW) | transistor loop, extracted core | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 3.6 / 4.1 / 3.8% | 3.4 / 4.3 / 4.8% | 4.3 / 5.7 / 4.3% | model and transistor loop | met |
| Settling: drift within the measured window (≤ 0.1%) | 0.010 / 0.035 / 0.015% | 0.013 / 0.048 / 0.029% | 0.065 / 0.019 / 0.029% | transistor loop, extracted core | met |
| Duty cycle, stretch (45 to 55%) | 51.0 / 51.9 / 52.4% | 48.4 / 50.0 / 50.7% | 52.2 / 52.7 / 53.1% | transistor loop, extracted core | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 23.0 ppm/C | 26.8 ppm/C | 36.3 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, stretch (≤ 25 ppm/C) | 23.0 ppm/C | 26.8 ppm/C | 36.3 ppm/C | same runs | printed, missed at ss and ff |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 25.1, 28.0, 23.7, 22.9, 23.0, 24.6 ppm/C | | | balance bench, extracted core | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.30 %/V | 0.85 %/V | 0.32 %/V | balance bench, extracted core | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.14, 0.47, 0.40, 0.67, 0.01, 0.77 %/V | | | balance bench, extracted core | met |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 198 kHz; 70.9° | 121 kHz; 76.3° | 274 kHz; 66.2° | fitted model | met |
| Enable to within 0.5% (≤ 200 µs), from the CTRL write at the worst clk_ref phase | 182.7 µs | 182.9 µs | 182.8 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.39% | 0.42% | 0.37% | model | met |
| Period jitter, rms (≤ 60 ps at the slow corner), estimate | 4.31 ps at 27 C | 7.11 ps at 125 C | 3.50 ps at −40 C | ring ISF from charge kicks and .noise, schematic ring | met |
| Period jitter, six mismatch samples at tt, estimate | 4.36, 4.36, 4.28, 4.37, 4.38, 4.35 ps | | | same method | printed |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 over 64 cases | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.49 / 0.29 ns slow, 10.85 / 0.09 ns fast | | | flow/run.py, 6,229 cells besides fill | met |
| Area of the analog blocks (reported) | 49,139 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

Each loop point settles for 3 µs from a start 1% fast of lock and measures over the next
microsecond; the window may move on by 1 µs twice while the drift between its halves is over 0.1%,
and none of the nine points needed to. C_F in the loop (the OTA's capacitor and its pass gate, from
the OTA bench's two slopes about its own balance) was 6.717 pF at tt, 7.321 pF at ss, 6.111 pF at ff
and 6.716 to 6.717 pF in the six samples.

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
their weight at tt, ss and ff (limit 0.5), with its planted layout fault caught by LVS.

Outside CI, on the FVC core as the sign-off extracts it: the crossings of the ranges
(doc/crossings.md), finding D1's four loops (doc/d1.md), the loop at fs, 60 C, 1.14 V with bcs
resistors and wcs MIM, a corner that the limits don't name (doc/other_corners.md), and the short
wake (finding D9, in doc/design_review.rst).

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
drawn ring and its band coverage (the locked row ring_cover), review findings D13 and D14, the first
pulse after a restart when EN_OUT rises within a few picoseconds of the output buffer's latch
(review case 3), the block figures missed at the crossings of the ranges, balance runs still
settling at ss, and the CI's minutes.

The run took 41 minutes against the 30 that the architecture budgets (failure note F44): the
specification's rows 30 minutes (1,799 s), the faults 11 (658 s), and fvc_core's check beside them.
Nothing else simulated on the machine during the run; the work tree saw only reads of files. With
every point at once the loop points took 9.5 to 15.5 minutes (their block benches, fit and
calibration 4.1 to 6.0, the closed loop 4.0 to 11.4), the model points at the corners 9.8 to 11.6
(the jitter estimate 1.8 to 2.1 of them), the six mismatch samples 8.3 to 13.5, the logic bench 4.6
and the flow 8.4.
The overrun against 30 minutes is the faults' rerun of the model bench at three corners after the
rows, and the balance runs at reltol 1e-4, which the TC's accuracy needs (F43): eight in each
point's block benches and nine more in each model point. The same way, the run of 998fb06, whose
every figure in values.csv is the same, took 38 minutes, and the run of 2d61726, before the last
change to the balance runs (F67), 36. An earlier run of this work, on a clean
clone of 751bcaf with two single-thread simulations beside it for its first 15 minutes, had loop
points of 24 to 26 minutes and was still running its mismatch samples at 56 minutes; it was not
followed to its end.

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
