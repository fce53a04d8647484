# Nowvane-Clock

Nowvane is a crystal-less 64 MHz frequency-locked loop (FLL) that clocks the always-on domain of a
battery-powered system on chip, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), designed at transistor
level. A switched-capacitor frequency-to-voltage converter (FVC) sets the output at
F = N/(R_REF·C_S), N = 16, R_REF·C_S = 250 ns: the loop compares the charge that C_S takes each FVC
period with a current V_REF/R_REF and trims the ring until they balance, so V_REF divides out. R_REF is
rppd in series with a trimmed share of rhigh, whose TCs cancel; C_S is a 7-bit MIM bank.

```
 VDD ─┬─ vref_div ── VREF = VDD/2 (gates only) ─────────┬───────────────┬──────────────┐
      │                                                 │               │ (+)          │ VPRE = VREF
      └─ vi_conv: R_P rppd + β·R_N rhigh (8-bit, RN)    │               ▼              ▼
           ├── IFVC = VREF/R_REF ───────────────────► fvc_core ── VH ──► ota (C_F) ── VCNTRL ──► ring ── RO ─┬─► outbuf ─► CLK_OUT 64 MHz
           └── IOTA (constant-gm bias) ─────────────────────────────────────▲ (−)       (pass PMOS, 5 stages,│
                                                      ▲ PH1 PH2 PHS PRE                   BAND)            └─► div16 ─ D2 D4 D8 D16 = CLK_DIV
                                                      └──────── fvc_phases ◄────────────────────────────────────────┘
 logic (not built yet): sequencer, registers, monitor, calibration ──► EN_VI EN_AMP PRESET HOLD EN_RING BAND RN CS
```

Each block is one hand-written SPICE subcircuit in `spice/` (sizes with their reasons beside the
devices); `spice/nowvane.spice` is the top level, instances only. Each block has a plain ngspice bench
in `benches/`.

## Results

Figures of the whole transistor deck (every block as transistors), each point with the codes that the
bench's own search found at its corner. Run: `bash .ci/run` (`make test`, so `signoff run
signoff/nowvane.toml`, whole) on a clean clone of commit 74b1087 with an empty HOME, 2026-12-20. Its
verdict was FAIL only because two pending rows (freq_trim_ends, spur_4mhz) had nothing failing under
them; the next commit removed them, and with them the verdict is OPEN. Codes: tt band 1, R_N 152,
C_S 54; ss band 0, R_N 110, C_S 20; ff band 3, R_N 198, C_S 101.

| Row (limit) | tt −40 / 27 / 125 C | ss −40 / 27 / 125 C | ff −40 / 27 / 125 C | Status |
|---|---|---|---|---|
| Frequency after trim, 27 C (64 MHz ±0.5%) | 64.116 MHz | 64.124 MHz | 64.008 MHz | met |
| Frequency at −40 and 125 C (±1.5%) | 63.853 / 63.887 MHz | 63.872 / 63.812 MHz | 63.690 / 63.652 MHz | met |
| V_CNTRL at lock (0.3 to 0.9 V) | 0.596 / 0.631 / 0.710 V | 0.546 / 0.582 / 0.663 V | 0.594 / 0.622 / 0.695 V | met |
| Spur at 4 MHz (≤ −35 dBc) | −64.3 / −61.3 / −74.1 dBc | −63.9 / −70.2 / −59.1 dBc | −61.5 / −64.4 / −64.7 dBc | met |
| Power at typical (≤ 400 µW) | 124.9 µW at 27 C | (90.2 µW) | (197.3 µW) | met |
| Duty cycle, stretch (45 to 55%) | 51.1 / 51.9 / 52.4% | 48.4 / 50.0 / 50.7% | 53.4 / 53.9 / 54.5% | met |
| K_I; bandwidth, phase margin by architecture §2 (100 to 400 kHz, ≥ 45°) | 0.243 / 0.225 / 0.195; 300 / 268 / 214 kHz; 63 / 65 / 68° | 0.285 / 0.265 / 0.231; 370 / 337 / 278 kHz; 58 / 61 / 64° | 0.180 / 0.165 / 0.134; 188 / 165 / 121 kHz; 70 / 71 / 75° | predicted from block benches; rows loop_bw, loop_pm pending (model bench) |
| CLK_OUT's last pulse at a stop, 16 phases (≥ 95% of a whole one) | 99.73% | 99.79% | 99.91% | met (bench stop) |
| CLK_OUT's first pulse after a restart, at V_CNTRL 0.632 V (≥ 95%) | 121.0% | 128.8% | 105.3% | met (bench stop) |
| TC, supply sensitivity, jitter, enable time, model against transistors | | | | pending: the model bench is not built |

Block figures at tt (the loop bench prints them at every point): V_H minus the C_S top plate −2.2 mV
(R2); VREF with PRE high and low differs by 0.009 mV (R3); the OTA's G_m 2.97 / 2.93 / 2.75 µS at
−40 / 27 / 125 C (R9); divide ratio 16.0003; a closed-loop point takes about 10 minutes for the loop
and 11 to 13 minutes for the block benches and the code search on one core (R8's budget is 8 minutes
for the loop point: over). docs/plots/ holds the ring's tuning curves and the lock transient.

![Lock transient at tt](docs/plots/lock_transient.png)

"Pending" rows are listed in `signoff/pending` with their reasons; every row is run and printed by
`signoff run`, whose verdict is SIGNOFF OPEN while that list holds anything.

## Commands

Two commands do all the set-up (a Python virtual environment in `build/venv` from `requirements.txt`)
and the work, on a machine with the tools below:

    make loop     # the typical closed loop on transistors: block benches, the codes, the loop; prints its figures
    make test     # what CI runs: the known-answer tests of measure/, then `signoff run signoff/nowvane.toml`, whole

`make behavioural` runs the first step of the design, the loop with every block ideal.
`make plots` remakes the plots in `docs/plots/` from simulations.

## Tools this project needs

- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk`), whose ngspice models and
  OSDI files the decks load (`spice/spiceinit` becomes each run's `.spiceinit`).
- Python 3 with venv (the Makefile installs numpy, scipy, matplotlib and pytest into `build/venv`).
- `signoff`, the project's sign-off: `signoff run signoff/nowvane.toml` runs the benches at the three
  corners of the locked limits and holds each figure to the specification. Its last line is its
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
  the pending list (`signoff/pending`): the design is not signed off while it says OPEN. `make test`
  accepts PASS or OPEN, and fails otherwise.

## Where things are

| Path | What |
|---|---|
| spice/ | the eight leaf cells and the top level |
| benches/ | plain ngspice decks: one per block, the balance bench, the closed loop, the review cases |
| scripts/bench.py | the sign-off's bench `loop`: block benches, the code search, the closed loop |
| scripts/spice_run.py | runs a deck at a corner (standalone, or under the sign-off's header and netlist) |
| measure/ | frequency, duty, box-method TC and spur, with known-answer tests in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| docs/ | failures.md (each design failure), review.md (R1 to R9), plots/ |
| doc/design_review.rst | the cases of the second review of the plan |

Not built yet, and listed in `signoff/pending`: the model bench (the sampled z-domain model and the
TC, supply, jitter, bandwidth and enable rows), the SystemVerilog logic and its benches, the OpenROAD
flow, the drawn FVC core, the four planted faults, the datasheet and the register-sequence file.
