# A corner the limits don't name

The loop and model benches take process, supply, temperature and passives from the sign-off's
environment and header (review finding D10, F79), so an integrator's configuration can add its own
corners. We ran the loop bench at one such corner, the crossing at which the review found the loop
nearest its limits: process fs, 60 °C, 1.14 V, bcs resistors and wcs MIM.

The run added the corner below to a copy of signoff/nowvane.toml, outside CI, on a clean clone of
commit e71c872 with the drawn FVC core built by `make layout`, on 2026-12-22:

    [[corner]]
    name = "fs_hot"
    process = "fs"
    vdd = 1.14
    temp = 60
    res = "bcs"
    cap = "wcs"

    signoff sim signoff/nowvane_fs.toml loop --corner fs_hot --at temp=60

The point measured its own blocks and calibrated on its own fitted model. The FVC core was simulated
from its extraction and the other cells from their schematics, as in CI.

| Figure | Value | Row's limit |
|---|---|---|
| Band, R_N, C_S from the RTL's calibration | 0, 174, 53 | |
| Band 0 to 3 at VPRE, 27 °C | 88.8, 57.3, 39.3, 31.5 MHz | |
| Frequency | 64.105 MHz | 64 MHz ± 0.5% |
| V_CNTRL at lock | 0.664 V | 0.3 to 0.9 V |
| \|K_vco\| at lock; K_I | 331 MHz/V; 0.270 | K_I 0.12 to 0.30 |
| Spur at 4 MHz | −62.7 dBc | ≤ −35 dBc |
| Supply power | 92.4 µW | ≤ 400 µW at tt |
| Model against transistors, +8 LSB C_S step | 11.9% | ≤ 20% |
| Duty cycle | 50.1% | 45 to 55% |
| Drift within the window (settle_drift) | 0.0044% | ≤ 0.1% |

Every row that the loop bench feeds was met. |K_vco| at lock is above the 160 to 250 MHz/V that
the band rule aims for, and K_I is near the top of its window. Band 0 is the only band that reaches
64 MHz at VPRE here, which is the band coverage of finding D13, still open in signoff/pending.

The point took 24.6 minutes, 16.6 of them its block benches, while the three corners of `make
cases` and the four loops of `make d1` ran on the same 8 cores. Two of its eight balance runs, both
at 0 °C, started from EN because the operating point left the V-I converter stalled.

## The closed loop's start at ss, 27 °C, 1.26 V

Review finding D19 named a second corner, at which the loop bench calibrated and then found no
operating point for the closed loop (F88): process ss, 27 °C, 1.26 V, with resistors, MIM and HBT
all at bcs. We ran it again once every node of the closed loop started from its own state (F90),
with the OTA referred to SENSE (F87).

The corner below was added to a copy of signoff/nowvane.toml kept outside signoff/ and outside CI.
The run was made on commit 1965612 with the drawn FVC core built by `make layout`, on 2026-12-23:

    [[corner]]
    name = "ss_hot_supply"
    process = "ss"
    vdd = 1.26
    temp = 27
    res = "bcs"
    cap = "bcs"
    hbt = "bcs"

    signoff sim build/nowvane_heldout.toml loop --corner ss_hot_supply --at temp=27

| Figure | Value | Row's limit |
|---|---|---|
| Band, R_N, C_S from the RTL's calibration | 1, 160, 89 | |
| Band 0 to 3 at VPRE, 27 °C | 109.1, 71.8, 50.0, 40.3 MHz | |
| Frequency | 63.760 MHz | 64 MHz ± 0.5% |
| V_CNTRL at lock | 0.662 V | 0.3 to 0.9 V |
| \|K_vco\| at lock; K_I | 251 MHz/V; 0.255 | K_I 0.12 to 0.30 |
| Spur at 4 MHz | −55.0 dBc | ≤ −35 dBc |
| Supply power | 136.5 µW | ≤ 400 µW at tt |
| Model against transistors, +8 LSB C_S step | 4.18% | ≤ 20% |
| Duty cycle | 51.3% | 45 to 55% |
| Drift within the window (settle_drift) | 0.030% | ≤ 0.1% |

Every row that the loop bench feeds was met, and none of the three logs of the closed loop's start
and run shows gmin or source stepping. The frequency is 0.37% below 64 MHz, the least margin of the
table. The two start decks took 24 s, the closed loop 4.4 minutes and the whole point 11.0 minutes,
while other simulations shared the machine's 8 cores.
