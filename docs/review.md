# Review table

The design review of the architecture found R1 to R9 (the design review record, one round before any
circuit). Each row names the run or test that covers the finding and its status now. "Loop bench" is
`scripts/bench.py loop`, the sign-off's bench `loop`, which prints every figure named here at each
corner and temperature it runs; figures quoted are from its run at tt, 27 C (`make loop`), 2026-12-20.

| Finding | What covers it | Status |
|---|---|---|
| R1 Loop bandwidth below 100 kHz at the slow corner | The loop bench prints K_I and the -3 dB bandwidth and phase margin that architecture section 2's sampled equations give, from the OTA's G_m (its bench), the ring's K_vco at lock (ring_tune) and C_F. tt: K_I 0.225, 268 kHz, 64.8 deg. The ring's K_vco spreads 138 to 312 MHz/V over corners (docs/failures.md F18), so K_I may reach the window's edges. | Covered at tt; ss and ff printed by the same bench in CI; the model bench's rows loop_bw and loop_pm are pending |
| R2 The held voltage is not what C_S carries away | fvc_core samples the C_S top plate (PHS on node ct), bank switches on bottom plates. benches/fvc_core.sp prints V_H minus V(ct) at the end of PH1: -2.2 mV at tt, constant within 0.1 mV over 1.14 to 1.26 V (F7); the loop bench prints it as fvc_r2_vh_minus_ct_mv. The FVC's own supply sensitivity is still +0.44 %/V at tt (F10). | Fixed in the circuit; supply_sens row pending (model bench) |
| R3 Preset pushes I_FVC into VREF | fvc_core steers IIN into a diode while PRE is high and precharges VCAP and VH without DC current. benches/fvc_core.sp prints VREF (through 50 kOhm) with PRE high and low: difference -0.009 mV at tt, -0.036 mV at ss, -0.001 mV at ff (limit 1 mV). | Fixed and measured at every corner |
| R4 The C_S search can end a whole step off | The loop bench's own search ends by comparing codes c and c + 1 near balance and keeps the nearer; the logic's search and its bench case are not built. | Logic pending |
| R5 A missing clock is never flagged | Logic not built. | Pending |
| R6 Standby to run restarts from pumped and stale nodes | fvc_phases holds PH2 and PRE while EN is low and releases PRE at the first PH1 (fvc_phases bench: 0.34 to 0.85 ns after PH1 rises). Standby's held V_CNTRL leaks away in well under a millisecond at 125 C (benches/ota_standby.sp, F19), so the sequencer must wake through PRESET; the sequencer and the model's standby runs are not built. | Circuit part done; logic and model pending |
| R7 A TC trim beyond its reach is never flagged | The loop bench stops with err_range when the TC slopes at R_N codes 0 and 255 share a sign (tt: -165 and +97 ppm/C); the logic's bench case is not built. | Logic pending |
| R8 The sign-off run does not fit in 30 minutes | Closed-loop points start from the analog core's operating point with a +2% frequency error; the loop bench prints the minutes of each block bench, of the code search and of the closed loop (blocks_minutes, loop_minutes), and the CI log carries them. The 256-tap Kelvin tree tripled the closed loop's time and was replaced (F21). | Measured in CI; the 8-minute point budget is checked against loop_minutes |
| R9 The degenerated OTA has no headroom and magnifies mismatch | ota: no degeneration, input pair and load in weak inversion with about equal gm/I (23 and 26 /V), tail from vi_conv's constant-gm beta multiplier. benches/ota_gm.sp prints G_m at -40, 27, 125 C (tt: 2.97, 2.93, 2.75 uS with a PTAT bias; 7.8% spread) and the offset; sigma(offset) 1.37 mV at tt over 200 fixed-seed samples. The multiplier's G_m itself falls 15% from 27 to 125 C (F27). | Fixed; tc_box_mismatch row pending (model bench) |

## The second review of the plan (cases 1 to 4)

The cases of the second review, what was run for each, and where each stands, are in the design
review record of those cases (doc/design_review.rst).
