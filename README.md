# Nowvane-Clock

Nowvane is a crystal-less 64 MHz frequency-locked loop (FLL) that clocks the always-on domain of a
battery-powered system on chip, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), designed at transistor
level. A switched-capacitor frequency-to-voltage converter (FVC) sets the output at
F = N/(R_REF·C_S), with N = 16 and R_REF·C_S = 250 ns. The loop compares the charge that C_S takes
each FVC period with a current V_REF/R_REF and trims the ring until they balance, so V_REF divides out.
R_REF is rppd in series with an 8-bit share of rhigh, whose temperature coefficients cancel, and a
5-bit fine trim of about 0.04% a step at the foot of R_P (doc/rp_trim.md). C_S is a 7-bit MIM bank.
The FVC's switch-and-capacitor core and the ring oscillator are drawn (layout/fvc_core.py,
layout/ring.py), each signed off alone on its extraction, and every loop and model row simulates
both extractions.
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

Figures of `bash .ci/run` on a clean clone of commit e57e175 with an empty HOME, 2026-12-24, on 8
cores, every point of a bench at once and nothing else running beside it. The nowvane configuration
gave SIGNOFF PASS: all 41 of its specification items passed and all three faults were caught;
fvc_core gave SIGNOFF PASS with its layout fault caught. The loop and model rows simulate the drawn
FVC core from its extraction and every other cell from its schematic with estimated wire loads. Each
loop and model point measures its own blocks in its own run folder and uses the codes that the RTL
calibration found against the model fitted in that point. A loop point then anchors the model to a
balance run at those codes and calibrates again (F98, F105); every loop point of this run needed one
anchor: tt band 1, R_N 140, C_S 50, R_P 16; ss band 0, R_N 114, C_S 22, R_P 16; ff band 2, R_N 181,
C_S 87, R_P 11. The OTA takes the V-I converter's SENSE as its reference (doc/supply.md), and its own
bench runs it on the converter's IOTA (D20). The closed loop's deck damps the trapezoidal rule (xmu
0.45), without which one or two loop points of each CI run stopped on a timestep too small (F103,
F104).

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.993 MHz | 64.027 MHz | 63.954 MHz | transistor loop, extracted core | met |
| Frequency after both trims, 27 C (64 MHz ±0.1%, freq_fine_27c) | 63.993 MHz | 64.027 MHz | 63.954 MHz | transistor loop, extracted core | met |
| Frequency at −40 and 125 C (±1.5%) | 63.781 / 63.740 MHz | 63.697 / 63.788 MHz | 63.680 / 63.556 MHz | transistor loop, extracted core | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.597 / 0.631 / 0.711 V | 0.546 / 0.582 / 0.664 V | 0.668 / 0.701 / 0.780 V | transistor loop, extracted core | met |
| Spur at 4 MHz (≤ −35 dBc) | −56.5 / −65.0 / −70.1 dBc | −59.1 / −52.8 / −61.4 dBc | −64.3 / −62.5 / −59.6 dBc | transistor loop, extracted core | met |
| Power (≤ 400 µW at typical) | 127.5 µW at 27 C | 93.9 / 92.7 / 89.7 µW | 166.6 / 165.7 / 162.3 µW | transistor loop, extracted core | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 3.9 / 3.3 / 4.7% | 8.3 / 6.0 / 5.5% | 3.0 / 3.1 / 3.8% | model and transistor loop | met |
| Settling: drift within the measured window (≤ 0.1%) | 0.021 / 0.036 / 0.015% | 0.018 / 0.049 / 0.042% | 0.017 / 0.016 / 0.028% |  | met |
| Duty cycle, stretch (45 to 55%) | 51.1 / 51.9 / 52.4% | 48.4 / 49.9 / 50.7% | 52.2 / 52.7 / 53.2% | transistor loop, extracted core | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 24.2 ppm/C | 27.9 ppm/C | 41.1 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 25.3, 24.4, 25.0, 24.3, 23.5, 25.0 ppm/C |  |  | balance bench, extracted core, 7 temperatures | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.26 %/V | 0.55 %/V | 0.29 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply figure's resolution (≤ 0.05 %/V) | 0.013 %/V | 0.019 %/V | 0.017 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, three mismatch samples at tt, ss and ff (≤ 1 %/V) | 0.36, 0.38, 0.06 %/V | 0.54, 0.71, 0.27 %/V | 0.36, 0.41, 0.09 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.36, 0.38, 0.06, 0.25, 0.35, 0.23 %/V |  |  | balance bench, extracted core, reltol 1e-5 | met |
| R_P fine trim: largest step (≤ 0.05%); range (≥ 1%); TC shift across codes (±2 ppm/C) | 0.040%; 1.23%; 0.05 ppm/C | 0.039%; 1.20%; −0.36 ppm/C | 0.042%; 1.26%; 0.35 ppm/C | benches/vi_rp.sp, schematic | met, monotonic at every corner |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 221 kHz; 69.4° | 173 kHz; 72.7° | 308 kHz; 63.9° | fitted model | met |
| Bandwidth and phase margin, three mismatch samples at ss and ff | | 163, 180, 230 kHz; 75.7, 72.2, 69.0° | 253, 332, 302 kHz; 67.5, 62.3, 64.3° | fitted model | met |
| Bandwidth and phase margin from the loop gain's measured blocks (gain_bw, gain_pm) | 245 kHz; 68.8° | 200 kHz; 71.3° | 322 kHz; 64.7° | bench gain: OTA on the V-I converter's bias, ring, FVC decay, schematic | met |
| OTA G_m on the V-I converter's IOTA (2.2 to 3.8 µS, ota_gm) | 3.08 µS | 2.59 µS | 3.66 µS | bench ota, schematic | met |
| Enable to within 0.5% (≤ 200 µs) | 182.8 µs | 183.0 µs | 182.9 µs | RTL and model under cocotb | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.35% | 0.40% | 0.48% | model | met |
| Period jitter, rms (≤ 60 ps at the slow corner), estimate | 4.31 ps at 27 C | 6.98 ps at 125 C | 3.29 ps at −40 C | ring ISF from charge kicks and .noise, schematic ring | met |
| CLK_OUT pulse while EN_OUT sweeps ±10 ps of the sampling edges (98 to 102%) | 99.995% worst | 99.994% worst | 100.289% worst | bench gate, schematic | met |
| First count after the longest short wake, 125 C, SENSE ±1.8 mV (≤ 9 counts, wake_first_count) | 0.56 | 0.41 | 1.12 | bench droop, schematic ring and OTA, FVC stand-in | met |
| Short wake, EN_RING to within 0.5% (≤ 30.5 µs, wake_recover) | 3.2 µs | 2.1 µs | 4.1 µs | same | met |
| Short wake, V_CNTRL at the restart off its held value, stretch (53 mV, wake_droop) | 18.7 mV | 6.2 mV | 53.005 mV | same | printed, 5 µV over at ff (F106) |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 | | | RTL in Icarus | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.14 / 0.30 ns slow, 10.71 / 0.10 ns fast | | | flow/run.py | met |
| Area of the analog blocks (reported) | 55,072 µm² | | | fvc_core drawn (9,450 µm²), the others estimated from their devices | printed |

Each loop point settles for 3 µs from a start 1% fast of lock and measures over the next
microsecond; the window may move on by 1 µs twice while the drift between its halves is over 0.1%,
and none of the nine points needed to. Every node of the loop deck starts from its own
state, and no loop point's log showed gmin or source stepping (F90).

Every balance run, those of the TC trim and the TC sweep included, runs at reltol 1e-5 and must
agree to 20 ppm with itself four periods earlier, V_H and the OTA's current each extrapolated at
V_H's settling ratio. One that has not converged continues from its own last state, for four
periods at the same clock where its clock is near enough, judged with the periods before (F86,
F91, F111). A point's first run starts from EN and runs 12 periods; every other run is a hot start
that holds the FVC's nodes of another run's end and gives the others as a first guess to the
operating point, and runs 10 (a supply end 16; F93, F105, F111). The TC sweep goes out from the
trim temperature, each temperature starting from the run of the same codes next to it. The supply
ends start from the end of the trim temperature's run, the second clocked from the first's result,
are clocked within 0.02% of their own balance, and every supply figure prints its resolution and its
terms (doc/supply.md). The model's G_m is the OTA bench's on the V-I converter's bias at −40, 27 and
125 °C; each point cross-checks it against the balance runs' own within 0.6 to 1.5 times (D23,
F111). The mismatch samples do not run the jitter estimate, and those at ss and ff not the
TC sweep, which no sample row reads there.

The jitter is an estimate, because ngspice has no periodic noise analysis. The model bench kicks each
ring node and VRING with 30 charges of 1 fC in one transient at 200 steps a cycle to get its impulse
sensitivity, then runs `.noise` at 20 bias points of the cycle with each node's injected noise
weighted by that sensitivity. The loop's own sources come from `.noise` of the OTA and the V-I
converter at lock and from C_S's kT/C, and every source reaches the output through the fitted
sampled loop (finding D18). The datasheet gives the method and what it leaves out, and
doc/plots/phase_noise.png the phase noise by source at tt.

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.052 mV
at worst), the V-I converter's start-up from EN at 1.14 V and −40 C (4.58 to 8.48 µs, against one
reference cycle, 30.5 µs), the last CLK_OUT pulse before a stop (99.94% at worst) and the first after
a restart (99.95% at worst), the OTA's G_m and the bandwidth and phase margin from the loop gain's
measured blocks above (gain_bw is the row that fault_circuit_model is aimed at, D20), the short
wake's rows (doc/droop.md) and the R_P trim's rows. The gain bench and the fitted model now take
the same G_m (finding D23).

Outside CI: the R_P trim's design figures (doc/rp_trim.md), the output gate's time between cut
pulses (doc/gate.md), the crossings of the ranges (doc/crossings.md, run on 59cd6b8), finding D1's
four loops (doc/d1.md, run on 95ac221) and two corners that the limits don't name
(doc/other_corners.md). Those three ran on earlier circuits, before F92's bias, the R_P trim and the
synchronised output buffer, and were not run again for their CPU. The parameter sets in
tests/cases/model_*.json, which the logic bench runs on, were regenerated by `make cases` with the
OTA bench on the V-I converter's bias and D23's G_m (2026-12-24), and the held-out corner of D24 by
`make heldout`. doc/plots/lock_transient.png comes from `make plots`' own tt loop at 27 C, whose C_S
step has 6 µs to settle (aa572e6), before D23's G_m.

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
drawn ring and its band coverage (the locked row ring_cover), review finding D13, the
block figures missed at the crossings of the ranges, the generated documents that ran on earlier
circuits, and the CI's minutes and CPU.

### Cost

The run took 75 minutes and .ci/run exited 0: the specification's rows 71 minutes (4,279 s) and the
faults 3.8 (227 s), with fvc_core's check beside them. Its CPU was 568 core-minutes, by bash's
`times` over .ci/run's children and by /proc/stat for the whole machine alike, against 101 minutes
and 768 core-minutes at the review of 18ec603 (F105). That is over the 50 minutes and 380
core-minutes of the first step of architecture section 4, over the specification's 30 minutes, and
over the 240 core-minutes that a 2-core machine's 120 minutes allow (pending row ci_minutes). Each
command bench prints bench_minutes and cpu_minutes, its own CPU and its children's, and
scripts/cost.py adds them up by bench from the run folder:

| Bench | Points | Minutes a point | Core-minutes |
|---|---|---|---|
| loop | 9 | 20.2 to 26.8 | 183.6 |
| model | 15 | 13.8 to 27.7 | 289.0 |
| droop | 3 | 5.6 to 6.4 | 28.0 |
| stop | 3 | 7.5 to 7.7 | 17.1 |
| gate | 3 | 2.9 to 4.0 | 12.7 |
| flow | 1 | 7.5 | 10.5 |
| logic | 1 | 4.7 | 3.4 |
| gain | 3 | 0.4 to 0.7 | 2.2 |
| ota | 3 | 0.2 to 0.4 | 1.6 |
| all command benches | 41 | | 548.0 |

The plain decks (vi_start, fvc), the faults, fvc_core's check and the known-answer tests took the
other 20 core-minutes. Against the review's run, a loop point took 18.6 to 22.2 core-minutes and one
anchor, where it took 26.8 to 44.7 minutes and up to three; the droop bench doubled with its two
offset signs (D21), and the ota and gain benches are new.

## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from
`requirements.txt`, with cocotb for the logic bench) and the work, on a machine with the tools below:

    make loop     # the typical closed loop at 27 C on transistors, the FVC core and ring extracted: fit, RTL calibration, the loop and its step; prints its figures
    make test     # what CI runs: the known-answer tests, the layout, then `signoff run` of the FVC core, the ring and the IP, whole

Other targets: `make layout` (the FVC core's and the ring's GDS and their pictures), `make logic` (the
logic bench), `make synth` (Yosys on the RTL), `make behavioural` (the loop with every block ideal),
`make plots` (tuning curves, a tt loop with a longer step response for the lock transient, and phase
noise by source). `build/venv/bin/python scripts/cost.py build/signoff/nowvane/spec` prints the cost
table by bench of the last sign-off run. These run outside CI on the
FVC core and ring as the sign-off extracts them (`make extract`): `make cases` (the model's parameter sets of
tt, ss and ff in tests/cases/), `make crossings` (doc/crossings.md), `make d1` (finding D1's four
loops, doc/d1.md) and `make wake` (the short wake on transistors, finding D9). `make d12` measures
finding D12 on the ss model point of the last sign-off run, and `make heldout` the loop at the
held-out corner of finding D24 (sf, −40 C, 1.26 V, bcs passives) from a copy of the configuration.

## Tools this project needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), whose ngspice models
  and OSDI files the decks load (`spice/spiceinit` becomes each run's `.spiceinit`).
- Icarus Verilog 13 and Yosys with read_slang.
- KLayout 0.30 with its Python module (`klayout -zz`), and the kit's KLayout technology, for the
  drawn FVC core and ring.
- OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow`) with its ihp-sg13g2 platform, for the
  logic's flow (flow/run.py).
- Python 3 with venv (the Makefile installs numpy, scipy, matplotlib, pytest and cocotb).
- `signoff`, the project's sign-off: `signoff run signoff/nowvane.toml` runs the benches at the three
  corners of the locked limits and holds each figure to the specification, and `signoff run
  signoff/fvc_core.toml` and `signoff run signoff/ring.toml` check the drawn FVC core and ring alone
  (DRC, LVS with Magic and Netgen, the C_S steps and the bands' cover of 64 MHz on the extraction). Its last line is its verdict, and only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`), so
  the design is not signed off while it says OPEN. `make test` accepts PASS or OPEN, and fails
  otherwise.

## Where things are

| Path | What |
|---|---|
| spice/ | the eight leaf cells and the top level (instances only) |
| layout/ | the FVC core and the ring, each drawn by a klayout.db script, and their pictures |
| flow/ | the logic through the stock OpenROAD flow: config, constraints and the script that runs and times it |
| integration/ | the register sequences for integrators (cold start, production calibration, standby, off, STATUS) |
| benches/ | plain ngspice decks: one per block, the balance bench, the closed loop, the review cases |
| rtl/ | the control logic (top nowvane_ctrl); its registers and sequences are in doc/logic.md |
| model/ | the sampled z-domain model of the loop, its fit and its loop analysis |
| scripts/bench.py | the sign-off's command benches: model, loop, stop, gate, droop, ota and gain |
| scripts/cost.py | the CPU figure every command bench prints, and the cost table by bench of a sign-off run |
| scripts/blocks.py | block measurements of one corner for the model's fit, with the balance bench's guards |
| scripts/jitter.py | the period jitter estimate: the ring's ISF from charge kicks, .noise at its bias points, and the loop's own sources' .noise at lock |
| scripts/loop_run.py | the whole transistor deck: settle, measure, then the +8 LSB C_S step |
| scripts/logic_bench.py | the logic bench (reset test and cocotb cases) and the RTL calibration for the benches |
| scripts/model_cases.py | writes tests/cases/model_CORNER.json |
| scripts/area.py | the analog blocks' area: the drawn core's and ring's, the others' estimated from their devices |
| scripts/crossings.py | each block's shortest bench at the crossings of the ranges (doc/crossings.md), outside CI |
| scripts/balance_case.py | writes tests/cases/balance_ss_periods.json from recorded balance runs |
| measure/ | frequency, duty, box-method TC, spur, step comparison and period jitter, with known-answer tests in tests/ |
| signoff/ | the configurations (nowvane.toml, fvc_core.toml, ring.toml), the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst, failures.md, logic.md, supply.md, crossings.md, d1.md, other_corners.md, plots/ |
