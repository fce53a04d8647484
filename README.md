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

Figures of `bash .ci/run` on a clean clone of commit 3ad35a4 with an empty HOME, 2026-12-25, on 8
cores, every point of a bench at once and nothing else running beside it; the CIs of d060589 and
8b0febf the same day gave every figure below alike. It exited 0: the nowvane
configuration gave SIGNOFF PASS, with its 43 specification items met and its four faults caught,
and the ring's and fvc_core's configurations gave SIGNOFF PASS with their layout faults caught. The loop and model rows simulate the drawn FVC core and ring from their
extractions and every other cell from its schematic with estimated wire loads. Each loop and model
point measures its own blocks in its own run folder and uses the codes that the RTL calibration
found against the model fitted in that point. A loop point then anchors the model to a balance run
at those codes and calibrates again (F98, F105). The ff points needed one anchor and the tt and ss
points two. The loops ran on tt band 1, R_N 140, C_S 50, R_P 17; ss band 0, R_N 114, C_S 22,
R_P 17; ff band 2, R_N 180, C_S 87, R_P 12. The CTRL crossing of F123 lands the calibration
commands sooner, which moves their windows against the model's FVC steps, and against the CI run
of 7160647 the tt and ss loops' R_N moved up by one code and their R_P down by one. The OTA takes the V-I converter's SENSE as its reference (doc/supply.md), and its own bench
runs it on the converter's IOTA (D20). The closed loop's deck damps the trapezoidal rule (xmu 0.45)
and steps at 0.1 ns at most, 156 steps a cycle, so that the output buffer's flops are resolved
(F117); a closed loop that stops on a timestep too small runs once more at 0.40 (F103, F104,
F116), which the ff −40 C point of this run needed, as it did in the CI run of c16add3.

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Source | Status |
|---|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 63.991 MHz | 64.009 MHz | 63.964 MHz | transistor loop, extracted core and ring | met |
| Frequency after both trims, 27 C (64 MHz ±0.1%, freq_fine_27c) | 63.991 MHz | 64.009 MHz | 63.964 MHz | transistor loop, extracted core and ring | met |
| Frequency at −40 and 125 C (±1.5%) | 63.775 / 63.735 MHz | 63.733 / 63.792 MHz | 63.697 / 63.560 MHz | transistor loop, extracted core and ring | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.623 / 0.659 / 0.741 V | 0.561 / 0.598 / 0.680 V | 0.685 / 0.720 / 0.800 V | transistor loop, extracted core and ring | met |
| Spur at 4 MHz (≤ −35 dBc) | −63.8 / −66.5 / −59.5 dBc | −56.1 / −51.7 / −58.7 dBc | −66.9 / −60.0 / −58.9 dBc | transistor loop, extracted core and ring | met |
| Power (≤ 400 µW at typical) | 119.4 µW at 27 C | 91.4 / 89.9 / 87.0 µW | 160.4 / 159.6 / 156.1 µW | transistor loop, extracted core and ring | met |
| Model against transistors, +8 LSB C_S step (≤ 20%) | 5.8 / 4.8 / 6.2% | 7.3 / 7.3 / 7.4% | 3.1 / 4.4 / 4.5% | model and transistor loop | met |
| Settling: drift within the measured window (≤ 0.1%) | 0.038 / 0.028 / 0.018% | 0.046 / 0.055 / 0.029% | 0.024 / 0.019 / 0.017% |  | met |
| Duty cycle, stretch (45 to 55%) | 49.4 / 50.9 / 51.8% | 46.0 / 48.5 / 49.9% | 51.7 / 52.5 / 53.2% | transistor loop, extracted core and ring | met |
| TC by the box method, −40 to 125 C, after trim (≤ 60 ppm/C) | 23.6 ppm/C | 27.9 ppm/C | 40.2 ppm/C | balance bench, extracted core, 7 temperatures | met |
| TC, six mismatch samples at tt (≤ 60 ppm/C) | 25.0, 23.9, 23.7, 23.9, 23.0, 24.4 ppm/C |  |  | balance bench, extracted core, 7 temperatures | met |
| Supply sensitivity after trim, 27 C (≤ 1 %/V) | 0.22 %/V | 0.52 %/V | 0.26 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply figure's resolution (≤ 0.05 %/V) | 0.018 %/V | 0.007 %/V | 0.008 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, three mismatch samples at tt, ss and ff (≤ 1 %/V) | 0.33, 0.39, 0.02 %/V | 0.52, 0.67, 0.23 %/V | 0.35, 0.40, 0.08 %/V | balance bench, extracted core, reltol 1e-5 | met |
| Supply sensitivity, six mismatch samples at tt (≤ 1 %/V) | 0.33, 0.39, 0.02, 0.20, 0.31, 0.17 %/V |  |  | balance bench, extracted core, reltol 1e-5 | met |
| R_P fine trim: largest step (≤ 0.05%); range (≥ 1%); TC shift across codes (±2 ppm/C) | 0.039 to 0.042%; 1.20 to 1.26%; −0.36 to 0.35 ppm/C over tt, ss and ff | | | benches/vi_rp.sp, schematic | met, monotonic at every corner |
| Loop bandwidth (100 to 400 kHz); phase margin (≥ 45°) | 227 kHz; 69.0° | 179 kHz; 72.0° | 288 kHz; 65.3° | fitted model, extracted ring | met |
| Bandwidth and phase margin, three mismatch samples at ss and ff | | 159, 178, 182 kHz; 76.1, 72.5, 72.2° | 274, 295, 291 kHz; 66.2, 64.7, 65.0° | fitted model | met |
| Bandwidth and phase margin from the loop gain's measured blocks (gain_bw, gain_pm) | 226 kHz; 69.9° | 173 kHz; 73.2° | 282 kHz; 67.0° | bench gain, extracted ring and core | met |
| OTA G_m on the V-I converter's IOTA (2.2 to 3.8 µS, ota_gm) | 3.08 µS | 2.59 µS | 3.66 µS | bench ota, schematic | met |
| Enable to within 0.5% (≤ 200 µs): the worst of RUN alone and the cold start long after and 2 µs after reset, each at its worst clk_ref phase | 178.8 µs | 178.8 µs | 178.8 µs | RTL calibration and model under cocotb, model bench | met |
| Enable of the cold start replayed as shipped, eight clk_ref phases, long after and 2 µs after reset (≤ 200 µs, cold_start_enable) | 178.9 µs worst over tt, ss and ff (165.6 long after reset, 137.2 for RUN alone) | | | logic bench, RTL and model | met |
| Ramp drift at 10 C/s, stretch (≤ 0.5%) | 0.36% | 0.40% | 0.47% | model | met |
| Period jitter, rms, every source (≤ 60 ps), estimate | 8.49 ps at 27 C | 10.75 ps at 125 C | 6.96 ps at −40 C | ring ISF and .noise on the extracted ring, the loop's own sources by .noise (D18) | met |
| CLK_OUT pulse while EN_OUT sweeps ±10 ps of the sampling edges (98 to 102%) | 100.006% worst | 99.996% worst | 99.984% worst | bench gate, extracted ring | met |
| First count after the longest short wake, 125 C, SENSE ±1.8 mV (≤ 9 counts, wake_first_count) | 0.49 | 0.43 | 0.95 | bench droop, extracted ring, schematic OTA, FVC stand-in | met |
| Short wake, EN_RING to within 0.5% (≤ 30.5 µs, wake_recover) | 3.2 µs | 2.1 µs | 4.3 µs | same | met |
| Short wake, V_CNTRL at the restart off its held value, stretch (53 mV, wake_droop) | 12.7 mV | 4.6 mV | 38.6 mV | same | met |
| Ring bands at VPRE, 27 C: cover of 64 MHz (≥ 10%, ring_cover) | 44.8% (band 0 116.5, band 3 35.3 MHz) | 13.7% (band 0 72.8 MHz) | 12.2% (band 3 56.2 MHz) | bench ring, extracted ring (signoff/ring.toml) | met |
| Logic bench failures; unknown outputs after reset (0; 0) | 0; 0 | | | RTL in Icarus | met |
| SystemVerilog model against the Python model: cases that miss, Icarus and Verilator, tt, ss and ff (0, sv_model_failures) | 0 of 60, no listed miss | | | bench sv_model, tests/sv/run.py | met |
| OpenROAD flow: route violations; setup and hold slack, slow and fast, 5% derate | 0; 9.12 / 0.25 ns slow, 10.70 / 0.08 ns fast | | | flow/run.py | met |
| Area of the analog blocks (reported) | 55,083 µm² | | | fvc_core (9,450 µm²) and ring (13,221 µm²) drawn, the others estimated from their devices | printed |

The magnitude of K_vco at the 64 MHz lock is 257 MHz/V at tt, 318 at ss and 210 at ff on the
extracted ring (bench ring), above architecture section 2's window of 160 to 250 MHz/V at tt and
ss (F114, pending row ring_kvco_window). C_F was made 20% larger to match (F119), so the loop
points run at K_I 0.19 to 0.28 (0.230, 0.193 and 0.279 in the model at tt, ss and ff) against the
architecture's centre of 0.19, and the fitted bandwidth at ff is 288 kHz, 28% under the 400 kHz
limit, where it was 352 kHz before.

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
weighted by that sensitivity, on the extracted ring. The loop's own sources come from `.noise` of
the OTA and the V-I converter at lock and from C_S's kT/C, and every source reaches the output
through the fitted sampled loop (finding D18). They carry most of the jitter: at tt 6.93 of the
8.49 ps (the ring alone 4.91 ps), and the V-I converter's is the largest share (6.59 ps). The larger
C_F of F119 narrows the loop and took 0.7 to 0.9 ps off each corner's estimate. The datasheet gives
the method and what it leaves out, and doc/plots/phase_noise.png the phase noise by source at tt.

The project's own rows, met at tt, ss and ff in the same run: R3's VREF shift with PRE (−0.052 mV
at worst), the V-I converter's start-up from EN at 1.14 V and −40 C (4.58 to 8.48 µs, against one
reference cycle, 30.5 µs), the last CLK_OUT pulse before a stop (99.89% at worst) and the first after
a restart (99.89% at worst), the OTA's G_m and the bandwidth and phase margin from the loop gain's
measured blocks above (gain_bw is the row that fault_circuit_model is aimed at, D20), the short
wake's rows (doc/droop.md) and the R_P trim's rows. The gain bench and the fitted model now take
the same G_m (finding D23).

Outside CI: the R_P trim's design figures (doc/rp_trim.md), the output gate's time between cut
pulses (doc/gate.md), the crossings of the ranges (doc/crossings.md) and finding D1's four loops
(doc/d1.md), both run again by their make targets on bacc640 with both blocks drawn, 2026-12-24
(7.5 minutes on 3 threads and 18.5 minutes for the four loops, both at once beside a 2-core
simulation of the SystemVerilog model), and two corners that the
limits don't name (doc/other_corners.md), which ran on an earlier circuit, before F92's bias, the
R_P trim and the synchronised output buffer, and was not run again for its CPU. The parameter sets in
tests/cases/model_*.json, which the logic and SystemVerilog benches run on, were regenerated by
`make cases` on the extracted FVC core and ring with C_F at 7.39 pF and committed in 3e3893a, and
the held-out corner of D24 was run by `make heldout`
before the ring was drawn. doc/plots/lock_transient.png comes from `make plots`' own tt loop at
27 C, whose C_S step has 6 µs to settle (aa572e6), before D23's G_m and the drawn ring, and
doc/droop.md's figures from the schematic ring; the CI's own figures are in the table above.
doc/plots/ring_tuning.png is the extracted ring's (d488d97), doc/plots/phase_noise.png was drawn by
`scripts/plots.py phase` from the tt model point of the CI run of 7160647, whose tt model figures
the run above repeated, and doc/plots/cold_start.png
comes from the SystemVerilog model (doc/sv_model.md).

What is not built or not met yet stands in signoff/pending, which CI prints whole at its end: the
ring's K_vco above its window, the block figures missed at the crossings of the ranges, and the
CI's minutes and CPU. In the CI of d488d97 before it, CLK_OUT lost one pulse in the closed loop at tt −40 °C and model_match read
128.19% there; the 0.3 ns step of that deck stepped over the output buffer's flop edges, and
bounded at 0.1 ns the same deck keeps every pulse (F117).

### Cost

The run took 98 minutes: the specification's rows 93 minutes (5,566 s) and the faults 5.3
(319 s), with fvc_core's and the ring's checks beside them. Its CPU was 751 core-minutes by bash's
`times` over .ci/run's children and by /proc/stat for the whole machine. Every deck of the
project's benches now holds one of as many core slots as the machine has cores while ngspice
runs, where eight points with their own workers had put 15 to 25 runs on 8 cores, and the droop
bench's points are queued before the short benches (F125). The same benches took 90 minutes and
655 core-minutes in the CI of d060589 two hours earlier, and 120 minutes and 899 core-minutes
without the slots in the CI of 8b0febf; the CI of the submission of 0366a9d, with the same
benches, did not finish within CI's 120 minutes. The host moves these figures most: one balance deck alone on the idle machine took
42.0 s of CPU at 18:50 and 61.0 to 75.1 s at 20:47 to 20:49 the same day (F125). All of these are
over the 50 minutes and 380 core-minutes of architecture section 4, the 60 minutes and 450
core-minutes of the ring's step, the specification's 30 minutes
and the 240 core-minutes that a 2-core machine's 120 minutes allow (pending row ci_minutes). Each
command bench prints bench_minutes and cpu_minutes, its own CPU and its children's, and
spice_wait_minutes, its runs' wait for a slot; scripts/cost.py adds them up by bench from the run
folder:

| Bench | Points | Minutes a point | Core-minutes | CI of d060589 | CI of 8b0febf |
|---|---|---|---|---|---|
| loop | 9 | 27.3 to 42.9 | 311.2 | 224.3 | 322.0 |
| model | 15 | 10.8 to 27.4 | 273.8 | 257.5 | 357.6 |
| droop | 3 | 11.3 to 14.8 | 60.3 | 64.8 | 83.2 |
| stop | 3 | 5.6 to 12.5 | 14.1 | 14.3 | 21.0 |
| gate | 3 | 5.1 to 9.7 | 13.5 | 12.9 | 18.7 |
| flow | 1 | 7.3 | 10.2 | 10.5 | 14.8 |
| sv_model | 1 | 5.4 | 7.0 | 6.8 | 9.2 |
| gain | 3 | 1.4 to 1.9 | 3.8 | 3.8 | 5.8 |
| logic | 1 | 4.0 | 3.4 | 3.4 | 5.0 |
| ota | 3 | 0.7 to 1.7 | 1.5 | 1.4 | 1.9 |
| all command benches | 42 | | 699.0 | 599.8 | 839.3 |

The plain decks (vi_start, fvc, ring), the faults, fvc_core's and the ring's checks and the
known-answer tests took the other 52 core-minutes. The loop points ran first, in the host's slow
hours: 27.0 to 39.0 CPU minutes a point against 23.6 to 26.6 in the CI of d060589. By ngspice's
own analysis times in the CI of d060589, the balance runs of the fits, anchors, TC sweeps and
supply ends took 280 of its 655 core-minutes and the closed loops 112.

## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from
`requirements.txt`, with cocotb for the logic bench) and the work, on a machine with the tools below:

    make loop     # the typical closed loop at 27 C on transistors, the FVC core and ring extracted: fit, RTL calibration, the loop and its step; prints its figures
    make test     # what CI runs: the known-answer tests, the layout, then `signoff run` of the FVC core, the ring and the IP, whole

Other targets: `make layout` (the FVC core's and the ring's GDS and their pictures), `make logic` (the
logic bench), `make sv` (the SystemVerilog model against the Python model), `make sv-params` (its
parameter header from tests/cases/), `make synth` (Yosys on the RTL), `make behavioural` (the loop with every block ideal),
`make plots` (tuning curves, a tt loop with a longer step response for the lock transient, phase
noise by source, and the cold start of the SystemVerilog model at tt, ss and ff). `build/venv/bin/python scripts/cost.py build/signoff/nowvane/spec` prints the cost
table by bench of the last sign-off run. These run outside CI on the
FVC core and ring as the sign-off extracts them (`make extract`): `make cases` (the model's parameter sets of
tt, ss and ff in tests/cases/), `make crossings` (doc/crossings.md), `make d1` (finding D1's four
loops, doc/d1.md) and `make wake` (the short wake on transistors, finding D9). `make d12` measures
finding D12 on the ss model point of the last sign-off run, and `make heldout` the loop at the
held-out corner of finding D24 (sf, −40 C, 1.26 V, bcs passives) from a copy of the configuration.

## Tools this project needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), whose ngspice models
  and OSDI files the decks load (`spice/spiceinit` becomes each run's `.spiceinit`).
- Icarus Verilog 13, Verilator (`--binary --timing`, for the SystemVerilog model's bench) and Yosys
  with read_slang.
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
| rtl/model/ | the IP for SoC simulation, nowvane_ip: the control logic around a real-valued model of the analog macro (doc/sv_model.md) |
| model/ | the sampled z-domain model of the loop, its fit and its loop analysis |
| scripts/bench.py | the sign-off's command benches: model, loop, stop, gate, droop, ota and gain |
| scripts/cost.py | the CPU figure every command bench prints, and the cost table by bench of a sign-off run |
| scripts/blocks.py | block measurements of one corner for the model's fit, with the balance bench's guards |
| scripts/jitter.py | the period jitter estimate: the ring's ISF from charge kicks, .noise at its bias points, and the loop's own sources' .noise at lock |
| scripts/loop_run.py | the whole transistor deck: settle, measure, then the +8 LSB C_S step |
| scripts/logic_bench.py | the logic bench (reset test and cocotb cases) and the RTL calibration for the benches |
| scripts/model_cases.py | writes tests/cases/model_CORNER.json |
| scripts/sv_params.py | writes rtl/model/nowvane_params.svh from tests/cases/model_CORNER.json |
| tests/sv/ | the SystemVerilog model's testbench and its driver against the Python model, under Icarus and Verilator |
| scripts/area.py | the analog blocks' area: the drawn core's and ring's, the others' estimated from their devices |
| scripts/crossings.py | each block's shortest bench at the crossings of the ranges (doc/crossings.md), outside CI |
| scripts/balance_case.py | writes tests/cases/balance_ss_periods.json from recorded balance runs |
| measure/ | frequency, duty, box-method TC, spur, step comparison and period jitter, with known-answer tests in tests/ |
| signoff/ | the configurations (nowvane.toml, fvc_core.toml, ring.toml), the locked limits and the pending list |
| doc/ | datasheet.md, design_review.rst, failures.md, logic.md, supply.md, crossings.md, d1.md, other_corners.md, plots/ |
