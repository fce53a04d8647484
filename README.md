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

Figures from the whole transistor deck (every block as transistors) and the block benches, run by
`make loop` (= `scripts/bench.py loop --corner tt`) on 2026-12-20 at commit RESULTS_COMMIT, tt,
1.2 V, 27 C, with the codes that the bench's own search found at that corner (band 1, R_N code 154,
C_S code CS_CODE). "Pending" rows are listed in `signoff/pending` with their reasons; every row is run
and printed by `signoff run`.

RESULTS_TABLE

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
