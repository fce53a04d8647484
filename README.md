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

Figures of `bash .ci/run` on a clean clone of commit 433f1fd with an empty HOME, 2026-12-22, on 8
cores, with every point of a bench running at once. For the run's first 57 minutes other work ran
beside it: loop points one at a time, each with up to three ngspice processes. The nowvane
configuration gave SIGNOFF FAIL, and fvc_core gave SIGNOFF PASS alone with its layout fault caught.
nowvane met 27 of its 30 specification items and caught two of its three faults. ss sample 1's
model point failed (F89), so the three sample rows there gave no figure, and under
fault_circuit_model the ss model point failed the same way instead of moving loop_bw. Commit 2f131f9
mends F89, after this run; `signoff sim signoff/nowvane.toml model --corner ss --samples 2` on it gave
ss sample 1 the figures in parentheses below, and no whole CI run has been made on it. The loop and
model rows simulate the drawn FVC core from its extraction and every other cell from its schematic
with estimated wire loads. Each loop and model point measures its own blocks in its own run folder
and uses the codes that the RTL calibration found against the model fitted in that point: tt band 1,
R_N 144, C_S 50; ss band 0, R_N 114, C_S 22; ff band 2, R_N 181, C_S 87. The OTA takes the V-I
converter's SENSE as its reference (doc/supply.md).

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.866 MHz | 63.983 MHz | 63.849 MHz | transistor loop, extracted core | met |
| Frequency at −40 and 125 C (±1.5%) | 63.629 / 63.617 MHz | 63.735 / 63.747 MHz | 63.497 / 63.414 MHz | transistor loop, extracted core | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.632 / 0.712 V | 0.546 / 0.582 / 0.664 V | 0.669 / 0.702 / 0.780 V | transistor loop, extracted core | met |
| Spur at 4 MHz (≤ −35 dBc) | −65.7 / −60.0 / −64.0 dBc | −51.9 / −51.8 / −65.7 dBc | −54.8 / −64.3 / −70.2 dBc | transistor loop, extracted core | met |
| Power at typical (≤ 400 µW) | 125.4 µW at 27 C | (90.8 µW) | (163.1 µW) | transistor loop, extracted core | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 4.5 / 3.7 / 3.3% | 3.8 / 5.2 / 5.0% | 6.3 / 3.3 / 4.0% | model and transistor loop | met |
| Settling: drift within the measured window (≤ 0.1%) | 0.020 / 0.049 / 0.005% | 0.050 / 0.052 / 0.022% | 0.068 / 0.025 / 0.023% | transistor loop, extracted core | met |
| Duty cycle, stretch (45 to 55%) | 51.1 / 51.9 / 52.4% | 48.4 / 50.0 / 50.7% | 52.2 / 52.7 / 53.2% | transistor loop, extracted core | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 22.6 ppm/C | 30.2 ppm/C | 43.9 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, stretch (≤ 25 ppm/C) | 22.6 ppm/C | 30.2 ppm/C | 43.9 ppm/C | same runs | printed, missed at ss and ff |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 23.3, 24.2, 24.1, 21.8, 25.7, 23.1 ppm/C | | | balance bench, extracted core | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.31 %/V | 0.66 %/V | 0.24 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply figure's resolution (≤ 0.05 %/V) | 0.017 %/V | 0.027 %/V | 0.020 %/V | the same runs' convergence | met |
| Supply sensitivity, three mismatch samples at tt, ss and ff (≤ 1 %/V) | 0.30, 0.28, 0.12 %/V | (0.67), 0.54, 0.42 %/V | 0.25, 0.30, 0.10 %/V | balance bench, extracted core | error: ss sample 1 gave no figure (F89); 0.67 %/V after the mend, outside this run |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.30, 0.28, 0.12, 0.18, 0.29, 0.28 %/V | | | balance bench, extracted core | met |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 201 kHz; 70.7° | 120 kHz; 76.7° | 299 kHz; 64.5° | fitted model | met |
| Bandwidth and phase margin, three mismatch samples at ss and ff | | (127.3), 89.8, 142.9 kHz; (76.7), 79.4, 74.9° | 270, 287, 300 kHz; 66.3, 65.5, 64.5° | fitted model | missed at ss sample 2 (pending) |
| Enable to within 0.5% (≤ 200 µs), from the CTRL write at the worst clk_ref phase | 182.7 µs | 182.9 µs | 182.8 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.42% | 0.41% | 0.40% | model | met |
| Period jitter, rms (≤ 60 ps at the slow corner), estimate | 4.36 ps at 27 C | 7.00 ps at 125 C | 3.34 ps at −40 C | ring ISF from charge kicks and .noise, schematic ring | met |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 over 64 cases | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.49 / 0.29 ns slow, 10.85 / 0.09 ns fast | | | flow/run.py | met |
| Area of the analog blocks (reported) | 49,139 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

Each loop point settles for 3 µs from a start 1% fast of lock and measures over the next
microsecond; the window may move on by 1 µs twice while the drift between its halves is over 0.1%,
and none of the nine points needed to. C_F in the loop (the OTA's capacitor and its pass gate, from
the OTA bench's two slopes about its own balance) was 6.717 pF at tt, 7.321 pF at ss and 6.111 pF at
ff, and within 0.002 pF of its corner's in every sample.

Every supply figure comes from two balance runs at 1.14 and 1.26 V at reltol 1e-5, each clocked
within 0.02% of its own balance and converged to 20 ppm over its last four periods (F86), and prints
its resolution and its terms. doc/supply.md gives the terms of every sample. The mismatch samples do
not run the jitter estimate, which no sample row reads.

The jitter is an estimate, because ngspice has no periodic noise analysis. The model bench kicks each
ring node and VRING with 30 charges of 1 fC in one transient at 200 steps a cycle to get its impulse
sensitivity, then runs `.noise` at 20 bias points of the cycle with each node's injected noise
weighted by that sensitivity. The datasheet gives the method and what it leaves out, and
doc/plots/phase_noise.png the phase noise by source at tt.

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.009,
−0.052, 0 mV), the V-I converter's start-up from EN at 1.14 V and −40 C (5.44, 8.50, 4.60 µs,
against one reference cycle, 30.5 µs, with SENSE within 20 mV of VREF at the end), the last CLK_OUT
pulse before a stop (99.78, 99.92, 99.83% of a whole one) and the first after a restart (100.11,
100.74, 99.95%).

Outside CI, on the FVC core as the sign-off extracts it and on the circuit before the OTA took SENSE
as its reference: the crossings of the ranges (doc/crossings.md), finding D1's four loops
(doc/d1.md), the loop at fs, 60 C, 1.14 V with bcs resistors and wcs MIM, a corner that the limits
don't name (doc/other_corners.md), and the short wake (finding D9, in doc/design_review.rst). They
have not been rerun since.

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
drawn ring and its band coverage (the locked row ring_cover), review findings D13 and D19, the
bandwidth of the slow corner's mismatch samples, the first pulse after a restart when EN_OUT rises
within a few picoseconds of the output buffer's latch (review case 3), the block figures missed at
the crossings of the ranges, the TC runs' coarser settling standard, and the CI's minutes.

The run took 93 minutes against the 30 that the architecture budgets (failure note F44): the
specification's rows 67 minutes (3,993 s) and the faults 26 (1,589 s), with fvc_core's check beside
them. Its CPU was 536 core-minutes by bash's `times` over .ci/run's children and 683 by /proc/stat
for the whole machine, which includes the other work that ran beside it. With every point at once
the loop points took 14.9 to 21.1 minutes (their block benches, fit and calibration 6.8 to 10.9,
the closed loop 5.5 to 14.3) and the model points 16.7 to 30.9. The balance runs are most of it: every
run now runs 14 or 16 periods and, where it has not converged, again (F86).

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
