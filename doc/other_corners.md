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
