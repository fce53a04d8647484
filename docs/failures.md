# Design failures

Each failure met while designing Nowvane: what failed, the cause, the fix, and the run that showed it.
Runs are named by their command, corner and date; "standalone" means `scripts/spice_run.py` outside
the sign-off, with the same decks.

## F1. Behavioural loop locked on the wrong side (OTA sign)
- What: benches/loop_behavioural.sp settled at a negative ring frequency with V_CNTRL at 1.28 V.
- Cause: the ideal OTA pushed V_CNTRL down when V_REF > V_H; with a ring that slows as V_CNTRL
  rises, that is positive feedback around the true lock point.
- Fix: the OTA raises V_CNTRL while V_REF > V_H (V_REF on the + input, V_H on the −), as in
  architecture section 1; the ota cell keeps that sign.
- Run: `python3 scripts/spice_run.py benches/loop_behavioural.sp --corner tt`, 2026-12-20.

## F2. C_F's initial condition referred to ground, not to VDD
- What: the behavioural loop started at V_CNTRL = 1.8 V instead of the preset 0.6 V.
- Cause: with `uic`, a capacitor from V_CNTRL to VDD took 0.6 V across it with VDD still at 0 V.
- Fix: the deck's .ic names VDD too. The transistor decks start from an operating point instead.
- Run: as F1, 2026-12-20.

## F3. PH1 and PH2 overlapped in the ideal phases: lock 0.13% low
- What: the behavioural loop locked at 63.916 MHz instead of 64.00 MHz.
- Cause: PH1 fell and PH2 rose on the same instant; for a time step both switches conducted and
  drained charge from C_L through C_S's reset switch, so the loop ran slower to make it up.
- Fix: 1 ns of non-overlap on both sides of PH2, as fvc_phases must give (architecture section 3).
  The lock then moved to 63.925 MHz. The remaining −0.12% is physical and stays: the OTA integrates
  V_H continuously, and V_H dips while PHS joins C_H to the still-rising top plate of C_S in the last
  ring cycle, so lock lands where the average of V_H equals V_REF. The C_S trim absorbs it.
- Run: as F1, 2026-12-20.
