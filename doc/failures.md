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

## F4. OTA gain of a plain five-transistor stage: 33 dB
- What: the first ota cell gave about 33 dB of DC gain.
- Cause: the kit's long lv NMOS has an Early voltage of only 2 to 3 V in weak inversion, even at
  L = 10 um (pocket implants).
- Fix: each input is two NMOS in series on one gate (3/10 um at the source, 10/2 um at the drain),
  which lifts the pair's Early voltage to about 20 V: 41 to 50 dB at V_CNTRL 0.6 to 0.9 V.
- Run: scratch decks gds.sp and sc.sp of the OTA, then `python3 scripts/spice_run.py benches/ota_gm.sp
  --corner tt`, 2026-12-20.

## F5. OTA tail switch leaked with EN low at 125 C
- What: with EN low the OTA drew 13 nA at tt 125 C and 49 nA at ff 125 C.
- Cause: the first EN switch (2/0.5 um) was long and wide; the kit's shortest NMOS has the highest VT.
- Fix: a 0.5/0.13 um switch: 2.9 nA and 11 nA.
- Run: `python3 scripts/spice_run.py benches/ota_gm.sp --corner tt --temp 125`, 2026-12-20.

## F6. OTA output range: no gain below 0.45 to 0.69 V (open)
- What: the OTA's gain is 0 dB at V_CNTRL = 0.3 V at every corner but ss −40 C; it stays at 40 dB or
  more only above 0.45 to 0.69 V (0.64 V at tt 125 C), and falls to 25 to 35 dB at 0.6 V at 125 C.
- Cause: the input pair's tail sits at VREF − 0.25 V (0.32 to 0.39 V), which bounds the output from
  below; the pair's size moves this by 0.03 V at most.
- Not fixed: the ring's bands place lock above VPRE = 0.6 V where they can. The finite gain moves the
  loop's balance by dV_CNTRL/A, which enters the TC and supply rows of the model bench (pending).
- Run: `python3 scripts/spice_run.py benches/ota_gm.sp --corner C --temp T`, tt/ss/ff, -40/27/125 C,
  2026-12-20 (table in the OTA helper's run folder, corners_table.txt).

## F7. PHS switch lag: V_H 3.35 mV below the C_S top plate (R2)
- What: with a 0.6/1.2 um PHS switch, V_H ended each sample 3.35 mV below V(ct) at tt.
- Cause: R_on·C_H of about 2.2 ns against a top plate still ramping at 1.4 mV/ns when PHS opens.
- Fix: a 6/4.8 um transmission gate with re-sized dummies: −2.2 mV, constant within 0.1 mV over
  1.14 to 1.26 V. Half-size dummies moved it by 2.5 mV/V; the PMOS dummy is 5/8 of its switch.
- Run: `python3 scripts/spice_run.py benches/fvc_core.sp --corner tt`, 2026-12-20.

## F8. PHS opening after PH1 costs 1.7 %/V
- What: an experiment with PHS opening 1.5 ns after PH1 gave +1.7 %/V of supply sensitivity.
- Cause: the PHS switch's channel charge then stays on the isolated C_S and is lost each cycle.
- Fix: PHS opens first, 0.13 to 0.27 ns before PH1 (as architecture section 3 asks).
- Run: scratch runs of fvc_core with moved phases, 2026-12-20.

## F9. Phase non-overlap at ff 125 C, 1.26 V: 1.34 ns
- Fix: the delay resistor of the non-overlap latch went from 50 to 60 um: 1.60 ns, the least over
  all corners and temperatures (3.0 to 3.3 ns at tt).
- Run: `python3 scripts/spice_run.py benches/fvc_phases.sp --corner ff --temp 125 --vdd 1.26`, 2026-12-20.

## F10. FVC supply sensitivity +0.36 to +0.57 %/V (open)
- What: the FVC alone, with VREF = VDD/2 and I_FVC proportional to VDD, moves its balance frequency by
  +0.44 %/V at tt (+0.36 ss, +0.57 ff), against the 0.2 %/V of the budget for injection and C_H.
- Cause: the PHS switch opens while the top plate still ramps; lag and charge injection together leave
  a −2.0 to −2.3 mV offset of V_H, a fraction of V_REF that moves with VDD.
- Not fixed yet: a larger C_L (slower ramp) or bottom-plate sampling onto C_H (one more phase) are
  the two cures; the supply_sens row is judged by the model bench, which is pending.
- Run: fvc_core at 1.14 and 1.26 V, tt/ss/ff, 2026-12-20.

## F11. A bench whose title held the word "error" failed the runner
- What: benches/fvc_core.sp failed although ngspice succeeded: the runner fails on "Error" lines.
- Fix: the title says "offset". The runner's rule stays: any ngspice error line fails a run.
- Run: `python3 scripts/spice_run.py benches/fvc_core.sp --corner tt`, 2026-12-20.

## F12. The whole deck's operating point failed; then V_CNTRL ignored its start voltage
- What: the closed loop's transient operating point failed (gmin and source stepping failed, "timestep
  too small"), with the ring stopped and the TSPC divider static; each block alone converged, ring and
  divider together did not. Started from power-on instead (uic), V_CNTRL then began at 0 V although
  `.ic` named it.
- Cause: the stopped ring, the divider's dynamic nodes and the self-biased V-I converter leave the
  operating point with several solutions or none. Under uic, a cap_cmim is a 55 mOhm resistor into an
  internal node that starts at 0 V, which dragged V_CNTRL to 0 V at once.
- Fix: the loop and balance decks start from power-on (uic) with VDD named, and the internal nodes of
  C_F's two MIM halves get the start voltage too.
- Run: `python3 scripts/spice_run.py benches/loop.sp ...` and benches/ota_standby.sp at tt, 2026-12-20.

## F13. Ring pass PMOS in triode: tuning flat, then a cliff
- What: the first ring's frequency was flat below V_CNTRL = 0.45 V and fell off a cliff above it, with
  |K_vco| of 300 MHz/V and more.
- Cause: the ring drew its current at VRING ~ 0.96 V, leaving the pass PMOS in triode.
- Fix: an rppd degeneration resistor (2 kOhm), a wider pass PMOS, and stronger, more heavily loaded
  stages, so that the ring sits near VRING = 0.6 V with the PMOS in saturation.
- Run: the ring helper's sweep of benches/ring_tune.sp at tt, band 0, 2026-12-20.

## F14. RO stuck at V_CNTRL >= 0.75 V
- What: RO stopped toggling when VRING fell to about 0.53 V.
- Cause: the level-restoring latch's NMOS (2/0.13 um), driven by the ring's reduced swing, lost to
  its PMOS (0.3/0.13 um).
- Fix: NMOS 4 um, PMOS 0.22/0.5 um. A stronger PMOS (0.3/0.3 um), tried later, drew 6 uA of
  contention at ss −40 C and pulled the duty to 42.8%; reverted.
- Run: `python3 scripts/spice_run.py benches/ring_tune.sp --corner tt -D vc=0.75 -D b0=1 -D b1=0`, 2026-12-20.

## F15. "Timestep too small" at the node between the degeneration resistor and the pass PMOS
- Cause: the node had no capacitance. Fix: 10 fF of estimated wire capacitance on it and on VRING.
- Run: benches/ring_tune.sp at ss, vc = 0.45, 2026-12-20.

## F16. RO duty 41.5 to 54.5% across the lock points
- Cause: the tap inverter (0.5/0.25 um) slowed as VRING fell. Fix: tap inverter 1/0.5 um and an
  NMOS-heavy output inverter: 48.4 to 54.5% at RO, 48.9 to 54.8% at CLK_OUT.
- Run: ring_tune at ±0.02 V around each lock point, nine corner and temperature points, 2026-12-20.

## F17. outbuf's first cut inverted the enable
- What: NAND plus two inverters gave OUT = NAND(IN, EN): EN low forced CLK_OUT high.
- Fix: NAND plus one inverter. Run: benches/outbuf.sp at tt, 2026-12-20.

## F18. |K_vco| at lock spreads 138 to 312 MHz/V (open)
- What: with the band that calibration picks (nearest 64 MHz at VPRE), |K_vco| at lock is 229 MHz/V
  at tt but 138 (tt 125 C) to 312 (ss −40 C) over the nine corner and temperature points, against
  the 160 to 250 MHz/V that architecture section 2 sets to hold K_I within ×/÷1.55.
- Cause: the bands scale the load capacitance, so the lock current scales with the band, while the
  bands must cover about 0.4 V of shift of the pass PMOS's zero-current point across corners (the
  supply's ±60 mV alone is 0.12 V). K/F ~ 0.8/(I_lock·(R + 1/gm)) then spreads at least 2.2×.
- Not fixed: K_I stays within 0.13 to 0.30 (104 to 393 kHz by the section 2 equations), at the edges
  of the window. Options: pick the band by K as well as by frequency, or a degeneration resistor
  with a positive TC (rsil). The loop bench prints K_vco, K_I and the predicted bandwidth at each point.
- Run: the ring helper's grid of benches/ring_tune.sp, tt/ss/ff at −40, 27, 125 C, 2026-12-20.

## F19. Standby loses V_CNTRL in well under a millisecond at 125 C (review case 1)
- What: with HOLD high and EN_AMP, EN_VI low (VREF = VPRE = 0 V), V_CNTRL falls from 0.65 V at
  −250 mV/ms at tt and ss 125 C, −28 mV/ms at tt 27 C, −0.4 mV/ms at tt −40 C.
- Cause: subthreshold leakage of the PRESET switch (to VPRE = 0 V) and the OTA's off output into C_F.
- Not fixed in the circuit: no switch holds 7 pF to a 1% frequency error (3.4 mV) for more than about
  13 us at 125 C, so the cure is the sequencer's: wake from standby through the PRESET sequence
  (rtl/sequencer.sv; the logic bench case standby_long).
- Run: `python3 scripts/spice_run.py benches/ota_standby.sp --corner C --temp T -D vc0=0.65`, tt/ss/ff
  at −40, 27, 125 C, 2026-12-20.

## F20. CLK_OUT's last pulse is a runt when EN_RING falls (review case 3)
- What: EN_RING falling at one of 8 phases across a period left last high pulses of 1.37, 3.32 and
  5.28 ns against a whole pulse of 8.19 ns.
- Cause: ring and outbuf share EN_RING; the ring stops at once and outbuf's NAND cuts the pulse.
- Run: `python3 scripts/spice_run.py benches/outbuf_stop.sp --corner tt -D toff=T -D tstop=T+40n`,
  T = 500 to 513.7 ns in steps of 1.95 ns, 2026-12-20 (the cells before the fix).
- Fix: the ring's enable is latched so that it falls only while RO is high (stage 1's pull-down is cut
  with n1 low, so the RO pulse in progress completes and the ring stops with RO low); a drain-side
  supply switch opens at the next RO fall, so VRING holds through the stop; outbuf gates the clock
  through a latch that passes EN only while IN is low. Last pulse after EN falls, 16 phases a period:
  at least 99.7% of a whole pulse at tt, 99.8% at ss, 99.9% at ff. First pulse after a restart, at the
  bench's V_CNTRL = 0.632 V: 121% (tt), 129% (ss), 105% (ff) of a normal pulse, never short.
  Ring 27 to 38 transistors, outbuf 6 to 14; tuning moved by −0.08% (71.18 to 71.12 MHz at tt, band 1,
  0.6 V).
- Still open: at V_CNTRL = 0.3 V (about 130 MHz) the first pulse after a restart is 93% (tt) and 83%
  (ff) of a whole one; the 1.2 pF charge bucket that compensates VRING at restart fits one operating
  point. Where VRING drifts during a long standby was not simulated.
- Runs: `python3 scripts/spice_run.py benches/outbuf_stop.sp --corner C -D toff=500n+k*15.625n/16`,
  k = 0..15, C = tt, ss, ff, 2026-12-20 (the stop helper's sweep).

## F21. The 256-tap Kelvin tree made the closed loop too slow to run
- What: the whole transistor deck ran at about 105 s of CPU per simulated microsecond at tt (3 us in
  5.2 minutes), against the 8-minute budget of a closed-loop point (R8) for about 10 us. The balance
  bench took 55 to 90 s a run.
- Cause: vi_conv's first potentiometer selected each of 256 taps through its own switch (a tree of
  272 NMOS over 256 rhigh units). Every PSP transistor costs about 8.5 us of CPU each Newton
  iteration (2.4 us a kit resistor), measured on this machine, whether it switches or not, so the
  idle tree was half of every iteration.
- Fix: a two-level potentiometer of the same 8-bit law beta = (16k + j)/256: RNC_k puts the ends of
  coarse segment k on two buses, across which a fine string of 16 units (575 kOhm, 550 times a
  segment) hangs, and RNF_j joins its tap to the amplifier's gate. 48 switches and 32 resistors. The
  fine switches still carry only gate current; the coarse ones carry the fine string's 9 nA, 25 uV
  across their R_on, less than 0.1 of a fine step. R_N's segments equal the first cut's 16-unit
  segments within 0.05% and in TC, and I_FVC at code 128 moved by 0.02% (4.9000 to 4.8989 uA).
- Run: `python3 scripts/spice_run.py benches/vi_conv.sp --corner tt -D rnc=8 -D rnf=0` before and after;
  the closed-loop timing from scripts/bench.py's closed_loop() at tt, 3 us, 2026-12-20.

## F22. V-I converter: first topology never started, then latched at 28 uA
- Cause: NMOS input pair with a PMOS common-source second stage over an NMOS sink mirrored from
  I_REF: the first stage's output floated low, and the sink that follows I_REF was positive feedback
  on the output VG, which made a high-current latch.
- Fix: PMOS input pair with an NMOS mirror, tail from VG; NMOS common-source second stage with a PMOS
  load from the beta multiplier (a load from I_REF's own mirror made a diode on VG: 23 dB of loop gain).
- Run: benches/vi_conv.sp at tt, the V-I helper's scratch decks, 2026-12-20.

## F23. V-I converter: relaxation oscillation at start-up
- What: loop phase at −180 degrees at 1.7 MHz with 17 dB of gain left.
- Cause: the Miller right-half-plane zero below the unity-gain frequency, and the pole of RTOP (130 kOhm
  with about 0.5 pF of rhigh) near 2.5 MHz.
- Fix: C_C 5 pF with R_Z ~100 kOhm, tail ~0.09 uA. AC with the loop broken at VG: 0.2 to 1.5 MHz unity
  gain, 61 to 80 degrees of margin, 7.7 to 18 dB of gain margin (least at ff −40 C).
- Run: the V-I helper's scan of the loop's AC response, tt/ss/ff, 2026-12-20.

## F24. V-I converter: stuck at 0.4 uA, and 4.7 uA drawn with EN low
- Cause: at EN rising, VG's fall pulled the first stage's output below VSS through C_C; with EN low,
  a path through the enable device and the input pair stayed on.
- Fix: a device holds that node at VDD while EN is low; the mirror's sources moved onto the switched
  node. Off current 2 nA at tt (116 nA at ff 125 C, leakage).
- Run: benches/vi_conv.sp at tt, 2026-12-20.

## F25. Beta multiplier: 112 mV instead of ~54 mV, then runaway at ff 125 C
- Cause: one 96 um finger behaves unlike eight (the kit's threshold depends on finger width), and the
  8x device's drain sat 0.5 V above the 1x device's; at W/L = 6 the 1x device left saturation at
  ff 125 C.
- Fix: ng = 8 with a cascode that levels the two drains; the 1x device at W/L = 1.
- Run: the V-I helper's scratch beta-multiplier decks, 2026-12-20.

## F26. I_FVC moved 0.22 to 1.08% over the FVC's swing
- Cause: a diode-biased cascode let the output device's V_SD move between 0.09 and 0.38 V; then a
  64 um single-finger cascode had |Vth| 0.16 V above its 8 um replica.
- Fix: 8 um fingers throughout the mirror, and a cascode bias from R_C·I_C with I_C following I_REF:
  0.053 to 0.055% at −40 to 27 C; 0.165 to 0.168% at 125 C (open: the target is 0.1%). The loop sees
  I_FVC/V_REF, which moves 0.003 to 0.04 %/V over 1.14 to 1.26 V (budget 0.15 %/V).
- Run: the V-I helper's output-resistance sweeps of benches/vi_conv.sp, 2026-12-20.

## F27. IOTA's G_m falls 15% from 27 to 125 C (open)
- Cause: the beta multiplier's 1x device runs at about 0.12 uA/square, in moderate rather than weak
  inversion, so gm = ln(8)/(n R_B) holds only roughly. A wider device lost saturation at ff 125 C.
- Not fixed: lifting its V_DS with one or two devices is the likely cure. The loop bench prints the
  OTA's G_m at each point; K_I and the bandwidth follow it.
- Run: benches/vi_conv.sp with a bench diode at −40, 27, 125 C, tt/ss/ff, 2026-12-20.

## F28. The balance frequency's correction for the OTA's current had its sign inverted
- What: the R_N search found slopes of +175 ppm/C at code 0 and −56 ppm/C at 255, the opposite sign of
  I_FVC's own slopes (−188 and +142 ppm/C), though the zero fell at the same code.
- Cause: scripts/bench.py took i(Vcn) as minus the OTA's current into V_CNTRL; it is the current itself.
  The correction (V_H at balance = V_H + I_OTA/G_m) then doubled V_H's distance from balance; and with
  the bench 27 mV from balance, the OTA's G_m from its own bench (another bias) made it temperature
  dependent.
- Fix: the sign, and every balance run is now taken within about a code of balance: a first run at
  mid R_N code sets a C_S code near 64 MHz, which the R_N search uses.
- Run: `build/venv/bin/python scripts/bench.py loop --corner tt`, 2026-12-20.

## F29. Restarting the ring: the first pulse was a runt (1.96 ns), then 70 to 91%
- Cause: with the ring stopped, the pass PMOS charged VRING to 1.18 V; a supply switch on the source
  side added to the degeneration (−0.6% of frequency) and emptied into VRING; a drain-side switch
  alone left the pass device's drain (~0.8 pF) at VDD, which lifted VRING by ~80 mV at restart; a
  4 um bucket switch shared its charge too slowly (30 ns).
- Fix: drain-side switch (20/0.13 um), and a 1.2 pF MIM bucket on VRING that is emptied while
  stopped, through a 40 um switch.
- Runs: the stop helper's scratch decks restart0.sp and stop_bucket.sp and sweeps sw1/sw2, 2026-12-20.

## F30. The balance bench read 0.8% low: the loop locked at +0.99%
- What: with the codes the trim found at tt (R_N 154, C_S 52), the balance bench gave 64.05 MHz and
  the closed loop settled at 64.635 MHz (+0.99%, outside lock_typ's ±0.5%), with V_CNTRL flat.
- Cause: the balance bench measured V_H in the fifth FVC period after PRE's release. V_H's error
  shrinks only about 0.42 a period (C_H and the parasitics on top of a = C_L/(C_L + C_S)) from 65 mV at
  the first sample, so it was still 2 to 5 mV short: 0.4 to 0.8% of balance frequency. The step size
  was not the cause (0.3 and 2 ns maximum steps agreed within 0.02 mV), nor the divider's outputs
  (ideal pulses and the real div16 agreed within 0.02 mV), nor I_FVC (flat at 4.815 uA from the
  first period).
- Fix: the balance bench measures the ninth period, within 0.1 mV of balance.
- Runs: `build/venv/bin/python scripts/bench.py loop --corner tt` (64.635 MHz), then benches/fvc_balance.sp
  with R_N 154, C_S 52 at tt over 5 us, V_H at the end of each period, 2026-12-20.

## F31. The first FVC samples after PRE's release kick V_CNTRL by about 25 mV (fixed in part)
- What: the closed loop at tt starts with V_CNTRL at the voltage for a +2% frequency error, but within
  the first microsecond V_CNTRL rises by about 25 mV and the frequency falls to about −12%; the loop
  then settles inside ±0.5% by about 3 us.
- Cause: PRE was released by the first PH1 itself, so VCAP had not charged on C_L alone through a PH2
  region as it does before every other PH1: it started 150 to 167 mV low, and the first samples of
  the top plate read 56 to 66 mV low. The OTA integrates that. The same happens at every enable and
  every wake from standby (R6).
- Fix: fvc_phases releases PRE on D2's rise in count 15, armed only after a D2-low phase with EN
  high, and holds PH2 on until then, so VCAP charges for the same two ring cycles before the first
  PH1 as before every other. The first V_H errors went from −63, −27, −12 mV to −9.8, −4.1, −1.6 mV
  at tt (ss −56 to −9.9 mV, ff −66 to −6.8 mV), and the closed loop's excursion from +36 to +12 mV.
  47 transistors, two over the cell's budget of 45, for a buffered PREB.
- Still open: VCAP is still 25 to 30 mV low at the first PH1 (F39).
- Runs: benches/fvc_balance.sp with the waveforms written, tt/ss/ff, codes 152/54, 110/20 and
  198/101, V_H at the end of each of the first 9 periods, before and after; the closed loop at tt,
  3 us, band 1, R_N 152, C_S 54, 2026-12-20.

## F32. The closed loop stopped with "timestep too small" at −40 C
- What: in the sign-off run, the whole deck at tt −40 C stopped at 11.5 us and at ff −40 C at 0.65 us,
  both with "timestep too small" (ngspice named xdut.xvref.enb, which the other runs showed to be no
  guide).
- Cause: ngspice's Newton iteration could not meet its default charge tolerance (1e-14 C) at a
  switching instant; the circuit itself was settled and locking (the tt −40 C point had run 11.5 of
  its 12 us).
- Fix: `option chgtol=1e-16` in benches/loop.sp (tighter, not looser). With it, the failing ff −40 C
  deck runs through; so did a looser abstol (1e-11 A) and gear integration, which were not kept.
- Runs: `signoff run signoff/nowvane.toml` (2026-12-20), then the composed decks of those two points,
  rerun alone with the option.

## F33. At ff 125 C the divider dropped counts with ngspice's default charge tolerance
- What: in the first sign-off run (cells of commit 136a7cf, default chgtol), the closed loop at ff 125 C
  measured 60.87 MHz with a −13.0 dBc spur, and CLK_OUT over CLK_DIV was 12.02, not 16.
- Cause: numerical. With chgtol = 1e-16 (F32), the same cells and codes divide by 16.0000 there and
  lock at 63.652 MHz with a −64.7 dBc spur (CI's run of commit 74b1087). The TSPC stages do leave
  their outputs floating for part of each cycle (D16 up to 62 ns); a leakage check of the divider at
  ff 125 C with fvc_phases as its load was not run and is worth running.
- Fix: the option of F32. The rows freq_trim_ends and spur_4mhz, listed as pending for this point
  after the first run, were met in CI and are no longer listed.
- Runs: `signoff run signoff/nowvane.toml`, 2026-12-20, before and after the option.

## F34. Host writes of BAND, RN and CS were lost to the write toggle's parity
- What: the logic bench's cold start locked at 62.06 MHz (COUNT 1894, out_of_range) with the codes
  written just before it, though the model locks at 64.06 MHz with the same codes.
- Cause: three code writes crossed into clk_ref in two handshakes. The clk_ref side loaded the codes
  only when their write toggle changed, and after three writes the second bundle carried the same
  toggle as the first, so RN and CS never reached the outputs.
- Fix: any change of the codes or of their toggle in a new bundle loads them (nowvane_ctrl).
- Run: `scripts/logic_bench.py`, case cold_start at tt, with a stand-in parameter set made from the
  model's typical data (the corner files did not exist yet), 2026-12-20.

## F35. The band search flagged err_range with a band within 30%
- What: at a fast corner the slowest band that reached 1,953 counted 2,709 (+39%) and the logic set
  err_range, though the next slower band ran only 4% below the target.
- Cause: err_range looked only at the band kept, while the rule is that no band comes within ±30%.
- Fix: the search remembers whether any band it measured came within ±30% and flags err_range only
  when none did. The bench's calibration case now checks the flag after the band search against the
  model's own bands.
- Run: `scripts/logic_bench.py bench` at ff with a stand-in parameter set whose ring grid was the
  typical one scaled by 1.25, 2026-12-20.

## F36. The balance bench's operating point left the V-I converter stalled at R_N code 0, at tt
- What: with R_N code 0 at tt, 27 C, the balance bench read SENSE 455 mV below VREF (I_FVC near
  1 uA) for its whole run, V_H fell towards 0.03 V and the OTA's current sat at 248 nA. At R_N code
  152 the same deck started correctly. This is review finding D6 at the typical corner.
- Cause: the operating point with EN high has a second, slow solution of the self-biased converter
  (ngspice's gmin and source stepping fail and its transient operating point lands there). Initial
  conditions or nodesets on SENSE, RJ and RTOP, and on the amplifier's VG and X, did not hold it:
  SENSE fell back from 0.6 V within 40 ns.
- Fix: the bench's guards (SENSE within 1 mV of VREF, the OTA's current within 30 nA, V_H moving less
  than 0.25 mV over the last FVC period) reject such a run, and scripts/blocks.py reruns it with
  every block off at the start, EN rising at 50 ns and the clock from 12 us. From EN the converter
  starts in 6.3 us at tt 27 C and 5.2 us at −40 C. The start costs about 15 s of a 50 s run, so it
  is used only for codes whose operating point failed. Longer time steps (5 ns throughout, or 25 ns
  before the clock) left 0.2 to 0.6 mV of numerical noise on V_H's step from one period to the next,
  where 2 ns throughout settles smoothly; they were not kept.
- Run: `build/venv/bin/python scripts/blocks.py --corner tt`, 2026-12-20.

## F37. The balance law is not bilinear in beta: 0.4% off at the middle R_N codes
- What: the loop model, fitted to balance runs at R_N codes 0 and 255 only, predicted 63.967 MHz at
  tt, 27 C for R_N 139, C_S 55, where the balance bench gave 64.226 MHz (−0.40%); at ss the trim
  codes were 0.51% off.
- Cause: I_FVC is not linear in 1/beta. benches/vi_conv.sp at tt gives 5.2120, 4.8713 and 4.5885 uA
  at codes 0, 139 and 255, where a line in 1/I through the ends gives 4.8526 uA at 139 (0.39% less).
  The cause inside the converter was not looked for then; it was the floating node of F66.
- Fix: the model's law has a term in beta squared (1/F = (cs_base + cs)(r0 + r1 beta + r2 beta^2)),
  and scripts/blocks.py adds a balance run at R_N 128 at 27 C; at 0 and 85 C r2 keeps its ratio to
  r1. The law then misses the bench at the model's trim codes by −0.08% at tt and −0.18% at ss.
- Runs: `build/venv/bin/python scripts/blocks.py --corner tt` and `--corner ss`, balance runs at
  the codes above, and `scripts/spice_run.py benches/vi_conv.sp --corner tt -D rnc=K -D rnf=J`,
  2026-12-20 and 21.

## F38. Skipping PRE's arming in count 14 raced the divider's ripple (reverted)
- What: with a K7N gate on the clear of ENLB, EN rising in count 13 still released PRE in that
  period's count 15.
- Cause: K7N falls a ripple step after D2B rises, so the clear path conducted for about 100 ps at the
  change from count 13 to 14.
- Fix: the gate was dropped. A restart from count 14 therefore gives VCAP 3.9 to 6.8 ns more charging
  (+17 to +29 mV), of the opposite sign to F39's deficit.
- Run: benches/fvc_phases.sp with `-D ten=0.7109u` at tt, and benches/fvc_restart.sp, 2026-12-20.

## F39. After PRE's new release VCAP is still 25 to 30 mV low at the first PH1 (open)
- What: the first V_H samples after an enable are −7 to −10 mV, so V_H is within 2 mV of its settled
  value only from the third period at tt and the fourth at ss.
- Cause: PRE precharges VCAP to VREF, but in steady state VCAP sits about 18 mV above V_H when PH1
  falls (the PH1 switch's drop and R2's offset), and about 2 mV more is lost when IIN leaves the dump.
  fvc_phases has no edge inside a ring cycle that could make up the difference.
- Not fixed: a 25 fF MIM from VCAP to PREB in fvc_core, tried in a scratch copy, brought the first
  errors to −1.4, −0.5, −0.1 mV at tt and the closed loop's settling from 2.37 to 2.15 us; it was not
  taken into the cell, whose sampling was being redesigned at the same time (F43).
- Run: the balance bench with VCAP traced, tt/ss/ff, 2026-12-20.

## F40. The closed loop's cost: a charge tolerance 100 times tight and a start far from lock
- What: a closed-loop point took about 10 minutes alone and did not finish in 30 with eight at once
  (review finding D5). The deck costs about 6 ms of CPU a Newton iteration (242 PSP transistors and
  41 resistors, 90% of it in the devices' load) and ran 35,000 iterations a simulated microsecond.
- Cause: chgtol = 1e-16 (F32) makes ngspice take 1.6 times the iterations of its default (9,446
  against 5,879 in 0.3 us at tt 27 C; 27,739 at 1e-15 against 21,398 at the default in 1 us at
  ff −40 C), and the run started 12% off lock (F31) and measured only after 5 us.
- Tried: the default tolerance, with a retry at 1e-16 after "timestep too small". At ff 125 C the
  TSPC divider then dropped counts after the start (CLK_DIV periods of 11 and 13 ring cycles at
  0.9 to 1.2 us), a short FVC period put the first V_H sample 190 mV low, and the loop had not
  settled by the step (drift 3%, spur −17.5 dBc). This is F33 again; the default was dropped.
- Fix: the tolerance stays at 1e-16. The time comes from the start instead: the loop starts running
  within 1% of lock (F41), measures from 2 us, steps C_S at 3 us and ends at 5 us, against 12 us
  before, and every CLK_DIV period of the window must hold exactly 16 CLK_OUT cycles.
- Runs: copies of the composed loop deck, 0.3 us at tt 27 C, 1 us at ff −40 C and 1.5 us at ff
  125 C (band 3, R_N 198, C_S 101), `rusage all`; `build/venv/bin/python scripts/bench.py loop
  --corner ff --temp 125`, 2026-12-20 and 21.

## F41. The closed loop did not start at its initial conditions
- What: under uic the deck's VREF read 0.02 V at t = 0 although the initial conditions gave 0.599 V,
  V_CNTRL moved 0.58, 0.69, 0.64 V in the first 25 ns, and the loop was thrown to −5% and took
  2.5 us to settle. Started from an operating point instead (no uic, the analog core's nodes held by
  .ic), the ring's start at EN_RING moved V_CNTRL by −70 mV in 3 ns, with 850 uA from VDD; at ff
  125 C that operating point was not found at all ("timestep too small", gmin and source stepping
  failed).
- Cause: under uic, nodes with no capacitance, such as the divider's middle and the resistor models'
  inner nodes, start at 0 V. The kick at EN_RING is the pass PMOS's gate charge: stopped, its drain
  sits at VDD and the 270 um device is in triode; running, it is in saturation (F42). The operating
  point at ff 125 C failed on the TSPC divider's floating nodes.
- Fix: the deck starts with the ring running, from a state with one stage in conflict, and finds its
  operating point with the analog core held by .ic and `rshunt = 1e12` (1 pA a volt on every node,
  far below every current that the loop uses). At tt the loop then started 1.5% fast, without a
  kick, and was within 0.1% of lock by 1.5 us; spur −51.7 dBc against −40.9 dBc from the uic start's
  shorter settled window.
- Runs: `build/venv/bin/python scripts/bench.py loop --corner tt` (uic), the same deck without uic
  and with the ring running, 0.6 us, and at ff 125 C with and without rshunt, 2026-12-21.

## F42. EN_RING's rise kicks V_CNTRL by about −70 mV (open)
- What: with V_CNTRL at its lock voltage and the ring stopped, the ring's start drops V_CNTRL by about
  70 mV within 3 ns at tt, about 13 MHz of ring frequency.
- Cause: the pass PMOS's drain charges to VDD while the ring is stopped, so the 270/1 um device is in
  triode with most of its 2 pF of gate on the channel; when the supply switch closes it goes into
  saturation and its gate charge moves onto C_F.
- Not fixed: the sequencer releases PRESET (or HOLD, on a short wake) in the reference cycle in which
  EN_RING rises, so the kick lands on the loop at every enable. It has a whole reference cycle
  (30.5 us, about 40 loop time constants) to settle before EN_OUT rises. The model does not include
  it, so the enable time is counted with the model's own start only.
- Run: the closed-loop deck at tt without uic, EN_RING at 20 ns, 0.1 us, 2026-12-21.

## F43. Supply sensitivity +1.22 %/V at ss after trim
- What: the model bench at ss, with the RTL's codes (band 0, R_N 122, C_S 18), V_CNTRL at the lock
  voltage for each supply and 27 C, gave +1.22 %/V over 1.14 to 1.26 V against the 1 %/V limit
  (tt +0.79, ff +0.62 %/V). Review finding D3.
- Cause, split term by term with the balance bench at 27 C and the earlier codes: V_H against the C_S
  top plate (the PHS switch opening on a ramping plate with about 0.2 V of overdrive) +0.47, +1.21,
  +0.36 %/V at tt, ss, ff; the OTA's offset at the lock voltage +0.30, +0.21, +0.68; I_FVC/V_REF
  about 0, −0.26, +0.06.
- Attempts, each in a scratch copy of the cells:
  1. A latch holds the sample switch closed from PHS until 1 to 3 ns after PH1 opens, so C_H settles on
     a still top plate, with one late NMOS dummy: the FVC alone went from +0.45/+0.95/+0.32 to
     −0.59/−0.57/−0.57 %/V; the first dummy arrangement stepped V_H by −4 to −8 mV and gave −2.25 %/V.
  2. The OTA's mirror load from 6/3 to 1/10 um, so that its own balance sits near the lock voltage:
     offset at lock from 1.0 to 0.30 mV (tt), 0.86 to 0.06 (ss), 1.45 to 0.74 (ff); W/L 0.05 cut the
     range at ss 125 C to 0.78 V and was dropped. A skewed input pair (+3.4 mV) overshot to +0.60 %/V
     at ff and was dropped.
  3. vi_conv's coarse potentiometer switches from 1 to 4 um: I_FVC/V_REF at ss from −0.24 to −0.07 %/V;
     raising R_C by 24% did nothing.
  With all three the balance bench gave −0.20, −0.11, +0.17 %/V at tt, ss, ff, but only at reltol 1e-4:
  at ngspice's default the floating top plate picks up 1 to 2 mV of Newton error each period (tt then
  read +1.07 and ss +1.89 %/V).
- Fix, taken into the cells: attempts 2 and 3 as they were, and the sample gate of attempt 1 redrawn
  as combinational logic, SG = PHS OR (PHS delayed), since the latch's operating point was not found
  at ss −40 C (F48). SG opens 0.5 ns (ff −40 C) to 1.5 ns (ss 125 C) after PH1, at least 0.68 ns before
  PH2 closes (ff 125 C, 1.14 V). With a 1.3 um delay device it opened 0.25 ns after PH1 at ff −40 C and
  gave +0.26/+0.53/+0.29 %/V; with 2.5 um and a 1.2 um NMOS dummy on V_H driven by SGB, +0.15/+0.23/
  +0.17 %/V at the codes above; a 2.4 um dummy gave −0.13/+0.80/+1.56 %/V. The balance bench runs at
  reltol 1e-4 (about 1.25 to 1.35 times the time a run). The model bench with the RTL's new codes
  then gave +0.40 %/V at tt (band 1, R_N 135, C_S 58), +0.63 at ss (band 0, R_N 125, C_S 20) and +0.37
  at ff (band 2, R_N 175, C_S 106), and 0.31, 0.32, 0.19, 0.80, 0.09 and 0.66 %/V in the six mismatch
  samples. TC rose to 28.9, 41.7 and 39.2 ppm/C (24.6, 35.6, 37.5 before), the samples to 27.6 to 33.6.
  The closed loop at tt stays at ngspice's default reltol: 63.899 MHz, model_err 5.7%, spur −67 dBc.
- Runs: `build/venv/bin/python scripts/bench.py model --corner ss` (+1.22 %/V), 2026-12-21; the
  scratch balance and block benches of the attempts, tt/ss/ff at 1.14, 1.20 and 1.26 V, and 12
  fixed-seed mismatch samples of the OTA and V-I benches, 2026-12-20 and 21; the balance bench at the
  CI's codes and lock voltages with each sample gate, tt/ss/ff, 1.14 and 1.26 V, 2026-12-21; with
  the cells as drawn, `build/venv/bin/python scripts/bench.py model --corner ss` and `--corner ff`,
  `signoff sim signoff/nowvane.toml model --corner tt` (tt and its six samples) and
  `build/venv/bin/python scripts/bench.py loop --corner tt`, 2026-12-21.

## F44. The whole sign-off run takes over 30 minutes on 8 cores (open)
- What: `bash .ci/run` on a clean clone of commit dcc9928 spent 43 minutes on the specification's
  rows with all points at once, then the faults, 55 minutes in all; loop points took 15 to 18
  minutes and model points 12 to 14, where architecture section 4 budgets 12 and 8. On a clean clone
  of commit 7cec4be (the balance bench at reltol 1e-4, the flow bench and the drawn core's own
  sign-off beside it) loop points took 22 to 26 minutes and model points 22 to 35, over half of the
  benches' 40 minutes, so both limits went to 60 minutes.
- Cause: each loop and model point fits the model again (benches share no results): eight balance
  runs of 40 to 90 s each with eight at once, and reruns from EN where the V-I converter's operating
  point stalls (F36). The closed loop itself takes 8 to 9 minutes for its 5 us at chgtol 1e-16 (F40).
  The model bench adds nine more balance runs for the TC and supply rows, and fault_circuit_model
  reruns the model bench at three corners. reltol 1e-4 (F43) costs 1.25 to 1.35 times a balance run.
- Not fixed: the balance runs are the lever (chained points within one transient, fewer periods once
  F39's first-sample error is gone); with ten periods, nine gave figures 100 to 800 ppm off, and
  eight failed the settling guard.
- With the extracted core (commit 16d27ea) the first eight loop points took 27 to 28.5 minutes, the
  model points 22 to 26, and the ninth loop point, ff −40 C, 54 of its 60 minutes: its closed loop
  ran beside the model points, whose three balance threads each put about 24 ngspice runs on the 8
  cores: its closed loop took 37.7 minutes (ngspice's analysis 2,258 s) where ff 27 C's, run beside
  the other loop points, took 706 s. Commit ac30663 let the model bench start no more balance
  threads than the machine had idle cores (one when every point ran). In its CI run the ff −40 C
  point still took 56.4 minutes, its closed loop 36.9 at full CPU, so the load was not the cause
  (F62), and the model points took 30 to 39 minutes instead of 22 to 26. The three threads are back.
- Runs: `bash .ci/run`, clean clones of dcc9928, 7cec4be, 16d27ea (stopped during its faults, once
  its loop and model points had given their figures) and ac30663, empty HOME, 8 cores, 2026-12-21.
- The CI run of 5d24c17 failed its faults (F63) after 101 minutes. With the corner's block benches
  measured once and shared (F64), balance runs three at once, and the loop's window moved to 3 us
  (F65, one more microsecond a point), the CI run of 4951652 took the specification's rows in 58
  minutes: loop points 21.4 to 23.3 minutes with every point at once (8.1 to 9.5 of them on block
  benches), model points at the corners 6.7 to 8.2, the six mismatch samples 21.1 to 28.8, the flow
  17.7. What is left: the closed loop, 12.5 to 14.3 minutes for its 6 us against 7 in the budget;
  a balance run, about 80 s against 30; each sample's own block benches; and the flow.
- Tried on copies of 3362244's tree at tt, three at a time, none kept (2026-12-21):
  - The balance bench at reltol 1e-3 (`signoff sim signoff/nowvane.toml model --corner tt
    --samples 0`): balance runs 0.02 to 0.03% higher at 0 and 27 C and 0.01 to 0.02% lower at 85 C,
    so the trim moved from R_N 144 to 147 and the TC read 27.0 ppm/C against 22.5 at 1e-4; the
    block benches took 5.6 minutes against 7.3. The TC's accuracy needs 1e-4 (F43).
  - Eight FVC periods a first balance run in place of ten (same command): the same codes and TC
    within 0.7 ppm/C, but three of the eight runs failed the settling guard and ran twelve, so the
    block benches took longer (7.3 minutes, the model point 14.0 against 10.2).
  - The closed loop's largest step at 0.4 ns in place of 0.3 (`... loop --corner tt --at
    temp=27`): 39,640 accepted time points against 40,157, 63.866 MHz against 63.863; the step is
    set by the charge tolerance of F40 (1e-16, for the divider), not by the largest step.
- With no shared results (F78), and a balance run that stops at a stalled V-I converter, the CI of
  2d61726 (clean clone, empty HOME, 8 cores, nothing else simulating, 2026-12-22) took 36 minutes:
  the rows 1,604 s (loop points 9.5 to 12.9 minutes, model points 9.4 to 10.6 at the corners and
  6.3 to 11.4 for the samples, the flow 6.2), the faults 564 s. Still over 30: the faults rerun the
  model bench at three corners after the rows. Not tried yet: a model bench that skips the jitter
  estimate at mismatch samples, which no row reads there (1.3 to 1.8 minutes a point). The CI of
  998fb06 (balance reruns move V_CNTRL, F67; the same conditions) took 38 minutes: rows 1,700 s,
  faults 575 s, loop points 10.1 to 14.1 minutes, model points 6.7 to 12.3. The CI of 8956046
  (regenerated logic cases only) took 41: rows 1,799 s, faults 658 s, loop points 9.5 to 15.5
  minutes, model points 8.3 to 13.5, every figure the same as 998fb06's. Quiet runs of the same
  work vary by about a tenth.

## F45. The logic bench's long standby waited for "settled" at 125 C
- What: case standby_long failed at ss: "settled run not reached within 6.0 ms" with COUNT 1939.
- Cause: the case starts the loop at 125 C with codes trimmed at 27 C, where the TC may hold the count
  outside the ±0.5% settled window (ss: −0.7%, within the ±1.5% of the temperature ends).
- Fix: away from the trim temperature the case waits for a run that is not out of range; the wake
  after the standby was already judged so.
- Run: `build/venv/bin/python scripts/logic_bench.py bench` with the fitted parameter sets, 2026-12-21.

## F46. vref_div draws 7.3 uA at 125 C with low-sheet resistors
- What: at ff and at ss with bcs passives, 125 C, 1.14 V, the divider draws 7.3 uA against the 6 uA
  budget of architecture section 3 (3.0 uA at ss −40 C).
- Cause: rhigh's −2300 ppm/C and its bcs sheet take the legs to about 0.6 of their typical value.
- Not fixed: the budget is not a specification row, and the power row at tt is met with a wide margin;
  longer legs are the cure. Listed in doc/crossings.md.
- Run: `build/venv/bin/python scripts/crossings.py`, 2026-12-21.

## F47. The balance bench's guard rejected every mismatch sample's offset as a stalled start
- What: in the sign-off run, the model bench's mismatch samples 1 and 3 at tt failed: "SENSE is 1.67
  mV (3.47 mV) from VREF: the V-I converter has not settled", three runs each.
- Cause: the guard of finding D6 held SENSE within 1 mV of VREF. With mismatch the V-I amplifier's
  offset (sigma about 1.5 mV) is that distance in a settled converter; the stall it must catch is
  about 450 mV.
- Fix: SENSE within 20 mV of VREF and steady within 0.1 mV from one FVC period to the next. The
  recorded stalled run of tests/cases still fails the guard.
- Run: `bash .ci/run` on a clean clone of commit 6ce9982, 2026-12-21 (build/signoff/nowvane/spec/
  model/tt_sample_1 and tt_sample_3).

## F48. The balance bench's operating point was not found at ss −40 C
- What: with the new sample gate, the balance bench stopped at its operating point ("Transient op
  failed, timestep too small"; gmin and source stepping failed, source stepping with NaN) at ss −40 C,
  1.14 V, first with the latch of F43 and then with the combinational gate.
- Cause: with EN high the operating point has more than one solution (the V-I converter's stalled
  state, F36), and the added nodes tipped ngspice's stepping over.
- Tried: rshunt = 1e12 (1 pA a volt on every node). It found that point, but at ss 27 C it led the
  transient's operating point into the stalled state (SENSE 0.108 V against VREF 0.569 V) for R_N
  255, 128 and 0, where the deck without it starts running. Every such run then started again from EN
  rising, about five times the simulated time. A .nodeset or an .ic on SENSE did not keep it running
  either (back to 0.108 V within 300 ns). rshunt was dropped.
- Fix: a balance run whose operating point fails starts again from EN rising, where everything starts
  off. This happens at ss −40 C only in the runs so far.
- Runs: the scratch balance deck at ss −40 C, 1.14 V, R_N 128 and 125, with and without rshunt, reltol
  and gmin; the ss deck at R_N 255, C_S 64, 27 C, 20 ns, with and without rshunt, nodeset and .ic;
  `build/venv/bin/python scripts/bench.py model --corner ss`, 2026-12-21.

## F49. The V-I start-up bench counted a stalled converter as started
- What: with M_E3's gate wired to VDD (the planted fault_circuit), benches/vi_conv.sp at tt, −40 C,
  1.14 V printed t_start_us = 6.4 and met the vi_startup row, while I_FVC ended at 0.30 uA against
  4.6 uA and SENSE 439 mV from VREF.
- Cause: the start time was the last time I_FVC left ±1% of its own final value, and a converter
  that settles in its stalled state has a steady final value too.
- Fix: a run that ends with SENSE more than 20 mV from VREF (the balance bench's guard) has not
  started, and its start time is the whole run (38 us, over the 30.5 us limit). The product's cells
  give 5.1 us there, SENSE within 0.2 mV.
- Runs: `signoff sim signoff/nowvane.toml vi_start --corner tt` (and ss, ff) on a copy with the patch,
  and on the product, 2026-12-21.

## F50. First drawing of fvc_core: Metal5 spacing and minimum areas
- What: the kit's DRC deck found M5.e (456 places, 0.24 um needed beside plates wider than 0.39 um),
  M5.f (C_S's 32 um plate 0.21 um from the bank's frame, 0.6 um needed), M1.d (drain and source
  pads of the 0.3 um devices) and M3.d (four short tracks). LVS matched on that first drawing.
- Cause: the bank's plates were spaced at the plain Metal5 rule, and the pads and tracks were cut to
  the via enclosures alone.
- Fix: 0.5 um between a unit's plate and the ct mesh, 0.6 um around C_S's plate, 0.31 um pads and
  tracks of at least 0.8 um.
- Run: `signoff run signoff/fvc_core.toml --only drc,lvs`, 2026-12-21.

## F51. The bank's ct mesh at minimum space added 3.5 fF to each 9.4 fF unit
- What: in the extracted netlist every unit's bottom plate had 3.5 fF to ct besides its MIM, so a
  step of C_S came to about 14 fF instead of 9.4 fF.
- Cause: Magic takes Metal5 sidewall coupling as 53 aF/um divided by the spacing plus 0.02 um, along
  all four sides of a plate 0.24 um from the mesh. TopMetal1 over the plate's 0.6 um margin adds
  about 0.8 fF more.
- Fix: 0.5 um between plate and mesh (unit pitch 4.85 um) brings it to 2.4 fF. The mesh stays,
  because it gives every unit the same surroundings and keeps one bit's plate from coupling to the
  next bit's.
- Run: `signoff extract signoff/fvc_core.toml`, capacitances summed by bit from
  build/extracted/fvc_core.spice, 2026-12-21.

## F52. C_S steps off by 0.38 LSB on the extracted core: bottom-plate wiring out of proportion
- What: the bench fvc on the extracted core at tt gave cs_dnl 0.38 LSB, the step at codes 63-64 being
  the one above the mean. That run still had the default chgtol, which scatters a step by up to 0.2
  LSB (F53); the extracted capacitances alone, solved for each code, put that step 0.24 LSB high.
- Cause: an unselected bit adds its bottom plate's wiring capacitance to VSS, in series, to C_S, so
  that capacitance must follow the bits' weights. Per unit, bit 6 had less than the others: bit 4's
  bus spanned half the bank for 16 units and ran 1.8 um from the switches' VSS line, while bit 6's
  ran furthest from it.
- Fix: bit 4's two columns in the middle of the bank (a 5 um bus), and the buses in the order 4, 5, 6
  from the bank, so that bit 6's is the one beside the VSS line. Extracted, with chgtol 1e-15 C,
  cs_dnl is 0.067 (tt), 0.058 (ss) and 0.060 (ff) LSB.
- Run: `signoff sim signoff/fvc_core.toml fvc --corner tt` before, `signoff run
  signoff/fvc_core.toml` after, 2026-12-21.

## F53. The fvc bench scattered the schematic's steps by 0.2 LSB
- What: on the schematic at tt, where the bank is ideal but for its switches, cs_dnl came out at
  0.21 LSB, with single steps 1 to 2 fF off.
- Cause: the row must resolve well under 1 fC in each period's charge of about 1.1 pC, and ngspice's
  default charge tolerance (chgtol 1e-14 C) lets the time-step control pass larger errors.
- Fix: chgtol 1e-15 C with reltol 1e-4. At 1e-16 C the schematic gave 0.075 LSB, but a corner took
  12 minutes on the schematic, and the extracted run was stopped unfinished after 25 minutes. At
  1e-15 C an extracted corner takes 7 to 9 minutes, with 5 to 10 FVC periods a code instead of 9.
- Run: `signoff sim signoff/fvc_core.toml fvc --corner tt --schematic`, and the same deck with
  chgtol 1e-16 by hand, 2026-12-21.

## F54. On the extracted core the fit measured a = 1.02 and stopped
- What: the model bench at ss and ff with the extracted fvc_core stopped in the fit, "a = 1.019 lies
  outside 0.0 to 0.95", where the schematic gave 0.36 to 0.37.
- Cause: the extraction has about 6 fF between VH and ct, so V_H follows ct's ramp by up to 10 mV
  within each period (R2 moved from +1.5 mV on the schematic to −4 to −11 mV). The bench took a from
  the held samples' distance to the period average of V_H, and that coupling is a steady offset
  between the two, so the ratio tended to 1.
- Fix: a from the ratio of successive steps of the held samples, and PRE's kick from the last held
  sample, which cancel any steady offset. On the same waves a is 0.36 to 0.50. Then the drawing:
  ct's and VH's Metal3 tracks had lain side by side along the transistor row. With the VDD track
  between them, but shorter than they are, the extraction gave 3.1 fF. With VH between the VSS and
  VDD tracks, both drawn the whole length of ct, VH and VCAP, it gives 1.6 fF, and R2 on the
  extracted core is −1.4 to −3.0 mV (fvc bench).
- Runs: `signoff sim signoff/nowvane.toml model --corner ss` (and ff, on a copy); `signoff extract
  signoff/fvc_core.toml` and `signoff run signoff/fvc_core.toml` on each drawing, 2026-12-21.

## F55. With the extracted core the C_S search ended at code 7 at ss
- What: the RTL calibration against the model fitted on the extracted core gives C_S code 7 at ss,
  38 at tt and 74 at ff, against 20, 58 and 106 on the schematic. At ss the bank then keeps about 4%
  of frequency below the code it found.
- Cause: the drawing adds about 0.13 pF to C_S at code 0 (1.58 pF at tt against 1.45 pF, F51), and
  each unit about 2.4 fF, so every corner needs a smaller code for 64 MHz.
- Fix: the fixed part of C_S is 29.6 um square (1.32 pF) instead of 31.05 um. On the extraction C_S
  at code 0 is 1446, 1578 and 1314 fF at tt, ss and ff (1580, 1725 and 1435 before), and the RTL
  calibration ends at C_S 51, 21 and 88.
- Runs: `signoff sim signoff/nowvane.toml model --corner ss` and `loop --corner tt`, and the model
  bench at ff on a copy; after the fix `signoff run signoff/fvc_core.toml` and `make signoff` on a
  copy of the tree, 2026-12-21.

## F56. With the extracted core the closed loop at tt −40 C and a TC run at ff 125 C failed
- What: with fvc_core's layout key in signoff/nowvane.toml, so that every row simulated the extracted
  core, the loop bench at tt −40 C ended with "only 0 rising edges in the window" of the closed loop,
  and the model bench at ff stopped at the TC run at 125 C (R_N 180, C_S 74): "V_H moved 0.443 mV
  over the last period" after three runs. At tt 125 C the loop met its rows (63.677 MHz, model_err
  12.3%), and at ss the model bench gave TC 36.8 ppm/C and supply 0.49 %/V.
- Causes: at tt −40 C the closed loop's operating point, as on the schematic (F58); at ff 125 C the
  sample gate, which the drawn wiring kept open into PH2 (F60). Met on the way back: the loop's
  operating point in the V-I converter's stalled state at tt 27 C (F61).
- Fix: the layout key is back in signoff/nowvane.toml, with the fixes of F54, F55, F58, F60 and F61,
  and the schematic has lost its estimated wire capacitors. A whole `make signoff` on a copy of the
  tree then met every loop and model row at tt, ss and ff on the extracted core.
- Runs: `signoff sim signoff/nowvane.toml loop --corner tt` and `model --corner ss`, and `model
  --corner ff` on a copy, with the layout key; `make signoff` on a copy of the tree, 2026-12-21.

## F57. The logic's flow took 22 minutes on 3 cores, 16 of them in detailed routing
- What: the first run of flow/ (CORE_UTILIZATION 45, PLACE_DENSITY 0.60, no cell padding) routed
  with no violation and met every slack, but took 22.0 minutes on 3 cores, and detailed routing 15.9
  of them. The flow must finish well under 15 minutes because the whole sign-off shares 8 cores.
- Cause: synthesis gives 6,026 cells on the kit (Yosys's generic count is about 4,500), and global
  routing kept almost every wire on Metal2 and Metal3 (Metal4 held 1% of its capacity, Metal5 0.3%).
  Metal2 carries the pins' vias as well as the vertical wires, so the first pass of the detailed
  router left 1,845 violations, mostly Metal2 shorts and spacing, and each of the first three passes
  took 3.5 to 4 minutes.
- Fix: one free site beside each cell in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT
  and CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1, PLACE_DENSITY 0.65, die unchanged). Pin access fell from
  81 to 12 seconds and the flow to 13.3 minutes. Global routing then keeps its 0.3 adjustment on
  every layer but takes 0.7 on Metal2 and 0.5 on Metal3, so long wires climb to Metal4 (10.6% used).
  The first pass leaves 1,075 violations, detailed routing takes 5.5 minutes and the whole flow 10.8,
  still clean and with every slack met.
- Run: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with NUM_CORES=3, three runs on
  2026-12-21 (before the fix, with padding alone, with both parts).

## F58. The closed loop did not start at −40 C with the new sample gate
- What: in `bash .ci/run` on a clean clone of commit 7cec4be, the loop bench at tt −40 C stopped at
  its operating point ("Transient op failed, timestep too small"), and at ss −40 C the operating
  point put V_CNTRL at 0.658 V against its initial condition of 0.544 V, with the ring stopped, so
  the window held no CLK_OUT edge. Every other loop point met its rows.
- Cause: the sample gate of F43 adds nodes that tip ngspice's operating-point stepping over at −40 C,
  as in the balance bench (F48). With fvc_core's earlier sampling the same deck converged at tt
  −40 C; with the new OTA and vi_conv alone it still failed.
- Fix: at −40 C the closed loop's rshunt is 1e11 (10 pA a volt on every node) instead of 1e12. The
  operating point then converges at tt and ss −40 C with V_CNTRL at its initial condition and the
  ring running. 1e10 converged too, at tt −40 C, ss −40 C, tt 27 C, ss 125 C and ff 125 C, but moved
  SENSE by 1.7 mV (0.3% of I_FVC) at tt 27 C against 1e12, so the other temperatures keep 1e12 and
  the figures that the CI run gave there. Run alone with 1e11 and the CI's codes, the loop at tt −40 C
  gave 63.618 MHz, V_CNTRL 0.597 V, spur −45.3 dBc, model_err 8.1%, and at ss −40 C 64.040 MHz,
  0.545 V, −40.2 dBc, 4.2%.
- Runs: the CI's decks of those points with rshunt 1e10 and 1e11, 30 ns to 2 us; `build/venv/bin/python
  scripts/bench.py loop --corner tt --temp -40` (and ss), 2026-12-21.

## F59. model_err at ff −40 C and ff 125 C rose to 31% and 27%
- What: in `bash .ci/run` on a clean clone of commit 7cec4be, the +8 LSB step of the closed loop
  differed from the model by 31.0% at ff −40 C and 27.5% at ff 125 C (limit 20%), where the earlier
  cells gave 8.2% and 3.9%.
- Cause: the model took G_m at each temperature from a quadratic through the in-situ G_m of the
  balance runs at 0, 27 and 85 C. With the new cells those scatter by 10% (ff: 3.18, 3.51, 3.02 uS,
  the R_N 0 runs lower than the R_N 255 runs), and the quadratic through them fell to about 2.3 uS
  at −40 C and at 125 C, so the model's K_I was 30% low there.
- Fix: a least-squares line through the three G_m values. On the same runs' step data model_err is
  then 12.7, 3.3 and 5.1% at ff −40, 27 and 125 C, 11.8 and 7.3% at tt 27 and 125 C, and 8.8 and 3.0%
  at ss 27 and 125 C. Why the R_N 0 runs give a lower in-situ G_m was not found.
- Run: the CI run's step.txt and model_params.json of each loop point, recomputed with the model's
  step response, 2026-12-21.

## F60. On the extracted core the sample gate stayed open into PH2 when hot
- What: with the drawn core of F54 and F55 in the model bench at ff, the balance frequency was
  63.66 to 63.93 MHz from −40 to 90 C and 60.36 MHz at 125 C, so tc_ppm was 338.6 ppm/C. The earlier
  drawing had stopped at the same point with V_H never settling (F56).
- Cause: SG's delay (PHSB through a 0.3/2.5 um pull-down into 14 fF) gained about 16 fF of drawn
  wiring on p1d and 14 to 19 fF on PHSDB, SG and SGB, so SG fell 2.26 ns after PH1 and 0.54 ns after
  PH2 rose at ff 125 C, 1.14 V (0.17 ns after it at ss 125 C). C_H then shared charge with the top
  plate that PH2 was resetting. On the schematic the same gate fell 0.72 ns before PH2.
- Fix: the pull-down's L is 1.1 um. On the extracted core SG falls 0.67 ns (ff −40 C) to 1.79 ns
  (ss 125 C) after PH1 and at least 0.59 ns before PH2 (ff 125 C, 1.14 V). Not done: gating SG with
  PH2 as well, which would bound the window whatever the wiring.
- Runs: the balance deck of the failing point with the schematic core, the extracted core and the
  extracted core without its junction areas (only the schematic balanced near 63.9 MHz); its first
  700 ns at ff 125 C 1.14 and 1.26 V, ff −40 C, ss 125 and −40 C and tt 27 C on each extraction
  (`signoff extract signoff/fvc_core.toml`), 2026-12-21.

## F61. On the extracted core the closed loop at tt 27 C started from a stalled V-I converter
- What: `signoff sim signoff/nowvane.toml loop --corner tt` with the extracted core ended at tt 27 C
  with CLK_OUT at 46.01 MHz, a divide ratio of 15.82, a spur of −6.0 dBc and model_err 516%; V_H fell
  from 0.549 V to 0.05 V within 1 us. The points at −40 and 125 C locked.
- Cause: the deck's operating point (benches/loop_op.sp) put the V-I converter in its stalled state
  (SENSE 0.153 V against VREF 0.599 V, F36), so I_FVC was near zero and the top plate barely rose.
  The other solution is found or not depending on the netlist, as in F48.
- Fix: where the operating point leaves SENSE more than 20 mV from VREF, scripts/loop_run.py starts
  the same circuit from EN rising for 30 us (benches/loop_start.sp) and takes every node's last value
  as the initial condition. At that point SENSE then starts at 0.5989 V against VREF 0.5988 V; the
  start costs 14 s.
- Run: the point's own decks, and `scripts/loop_run.initial_conditions` on them, 2026-12-21.

## F62. The closed loop at ff −40 C took three times the others' simulation
- What: in the CI runs of 16d27ea and ac30663 the loop point at ff −40 C took 54.2 and 56.4 of its
  60 minutes, where the other loop points took 27 to 33. Its closed loop alone took 36.9 minutes at
  full CPU, and on an earlier copy ngspice rejected 37,275 time points against 12,110 at ff 27 C.
- Cause: the deck's rshunt of 1e11 below 0 C (F58). The run of 7cec4be, with 1e12 at ff −40 C,
  rejected 13,005 time points there and took 699 s. tt and ss −40 C run at normal speed with 1e11.
- Fix: 1e11 only at tt and ss −40 C. With 1e12 the ff −40 C point's operating point converges,
  ngspice rejects 13,264 time points, its closed loop takes 15.1 minutes beside a CI run, and every
  loop row is met there (63.578 MHz, spur −42.5 dBc, model_err 6.4%).
- Runs: `bash .ci/run` on clean clones of 7cec4be, 16d27ea and ac30663; `make signoff` on a copy
  of the tree; `signoff sim signoff/nowvane.toml loop --corner ff --at temp=-40` with the fix,
  2026-12-21.

## F63. fault_circuit_model stopped the model bench instead of moving loop_bw
- What: in the CI run of 5d24c17 the fault check failed: with the planted OTA (its tail mirror at a
  quarter of its width) the model bench stopped at its first balance run, "V_H settled too little to
  give G_m, and none was given", so loop_bw gave no value at tt, ss and ff instead of a failing one.
  A crash is no catch.
- Cause: the balance run corrects its last OTA current with the G_m that V_H's own settling shows,
  and needs V_H to move 2 mV for it. With a quarter of the tail current V_H moved 1.8 mV after its
  first two periods, and the first balance run of a point had no other G_m to fall back on. A first
  guess close enough to balance would stop the bench the same way on the intact design.
- Fix: each balance run falls back on the OTA bench's G_m (ideal bias) at its temperature, and the
  fit takes that G_m at a temperature where no balance run shows its own, and logs it. With the
  planted fault the model bench at tt now gives bw_khz 52.91 (limit at least 100) in 14.3 minutes.
- Runs: `signoff sim signoff/nowvane.toml model --corner tt --samples 0` on a copy with
  tests/cases/fault_circuit_model.patch applied, before and after the fix, 2026-12-21.

## F64. Each corner's block benches ran four times, and a far first guess moved the balance frequency
- What: in the CI run of ac30663 every loop point spent 19.2 to 19.8 minutes on its block benches
  (14 of them on balance runs) before its closed loop, and each model point as long again; the three
  loop points and the model point of a corner measured the same blocks. Three of the eight balance
  runs at tt were rerun because the OTA's current was outside its linear range, their first guesses
  2 to 5% off.
- Cause: the points shared no results, and the guesses came from constants of the schematic core
  (the tt trim of an earlier design and C_S's base of 1.495 pF, where the extracted core balances
  as if 127 codes lay below code 0).
- Fix: the first point of a corner to come measures its blocks and writes them to build/blocks_cache
  under a key of the corner, supply, signoff's header without its temperature, the cells' netlist,
  and the decks and scripts that measure; the corner's other points wait on its lock and read them.
  A mismatch sample or a planted fault has a key of its own. The first balance run sets the corner's
  scale and the other seven run three at once. The guesses use the extracted core's figures.
- Found on the way: the balance frequency at tt, 0 C, R_N 0 came out 63.5276 MHz from a clock 1.45%
  off (the chained guess) and 63.7749 MHz from one 0.16% off: V_H is not quite proportional to the
  period, so the correction from a far clock carries about a quarter of its distance. The nearer
  guess is the more accurate, and the trim codes at tt moved from R_N 134, C_S 51 to R_N 145, C_S 50.
- Runs: `signoff sim signoff/nowvane.toml loop --corner tt` on a copy, 2026-12-21: the tt −40 C
  point measured the blocks in 7.0 minutes (balance 5.5), the 27 and 125 C points waited 7.0 minutes
  and read them.

## F65. The closed loop measured 0.2% low at tt 27 C: its window lay in the recovery from V_H's dip
- What: at tt 27 C the loop measured 63.667 to 63.70 MHz (limit at least 63.68) with a drift of
  0.23% between the halves of its window, in the CI run of ac30663 and on copies of this tree; one
  run with R_N 145, C_S 50 and the floating node of F66 measured 63.834 MHz with a drift of 0.0012%
  and took 24.5 minutes (ngspice rejected 38,955 time points against 11,000 to 13,000 elsewhere).
- Cause: the loop starts 1% fast, V_H falls about 30 mV in its first periods (F39), and the loop
  undershoots to 63.32 MHz at 1.25 us and climbs back through 63.58 MHz at 2 us and 63.835 MHz at
  3 us (frequency over 0.25 us windows of the R_N 144, C_S 50 run). The window of 2 to 3 us lay on
  that climb. Why the one run settled at once, and slowly, was not found.
- Fix: the window starts at 3 us and the C_S step comes at 4 us (6 us in all, 1 us more per loop
  point). Not fixed: V_H's dip at the start (F39).
- Runs: `signoff sim signoff/nowvane.toml loop --corner tt` and `... loop --corner tt --at temp=27`
  on copies, with the start from EN forced once, 2026-12-21.

## F66. R_N codes 0 to 15 gave one current: the coarse switch of segment 0 hung on a floating node
- What: in spice/vi_conv.spice the coarse switch XCA0 joined bus A to node T0, which nothing else
  touched (the comment above the string says T0 = RJ). With RNC0 high, bus A and the fine string
  floated at T1's voltage, so codes 0 to 15 all set I_FVC as code 16 does. The operating point of
  the loop's core showed it: T0 sat at 0.241 V from the operating point and 0.101 V 30 us after EN.
- Effects: the first sixteen trim codes did nothing; the balance runs "at code 0" were at code 16,
  which made the law look curved in beta (F37's 0.4% at mid codes is this: with code 16 in place of
  0 the three 27 C runs at tt lie on one line within 0.02%); the calibration's model mapped codes
  0 to 15 wrongly.
- Fix: XCA0 joins RJ. At tt 27 C, C_S 64 (balance decks of the CI run of ac30663 with the netlist
  mended): code 16 balances at 63.555 MHz, as "code 0" did before, and code 0, started from EN,
  at 64.14 MHz, the bilinear law's value through codes 16 and 255 (64.139). From its operating
  point code 0 still stalls the converter (V_H 0.034 V, the OTA at 247 nA, F36), so the balance
  runs of the law now use code 16 for their low end.
- Runs: the balance deck at codes 0 (from the operating point and from EN) and 16, on the mended
  netlist, 2026-12-21.

## F67. At ff the first balance run, 2.8% from balance, moved the law by 1.4% and the loop missed
- What: in a clean-clone CI run of commit 2a3777e, stopped after its first loop points, the loop
  at ff measured 63.13 MHz at 27 C (limit at least 63.68) and 62.745 MHz at −40 C (limit at least
  63.04), with the codes R_N 193, C_S 88; the same corner's model had given R_N 172, C_S 88 before.
- Cause: the first balance run at ff (R_N 16, C_S 64, 27 C) was clocked at its guess, 78.45 MHz,
  and gave 76.32 MHz where earlier runs closer to balance gave 77.38; its G_m from V_H's settling
  came out 1.68 uS against 3.1 to 3.7 uS in the other runs. The run passed every settling guard,
  so the law and the calibration's codes carried the error into the loop (the far-clock effect of
  F64, larger).
- Fix: a balance run whose clock lies more than 0.5% from the balance that it gives is rerun at
  that balance (at most four runs in all), and the first guesses at ss and ff carry the factor that
  the kit's passive corners leave out (1.011 and 0.986, from the runs of ac30663).
- Runs: `bash .ci/run` on a clean clone of 2a3777e, 2026-12-21 (stopped once its loop rows had
  failed); `signoff sim signoff/nowvane.toml loop --corner ff --at temp=27` with the fix.
- Later (review repairs): a rerun kept V_CNTRL at the first guess's lock voltage, about 9 mV away
  for a guess 2.8% off. A rerun now moves V_CNTRL with the clock, to the ring's voltage for it (the
  measured tuning in the block benches, the fitted model in the TC and supply runs). Known-answer
  tests in tests/test_blocks.py and tests/test_model.py. `signoff sim signoff/nowvane.toml model
  --corner ff` (2026-12-22, nothing else running): 17 reruns across the corner and its six samples,
  each at its new V_CNTRL; the ff codes went from R_N 180 to 179 (C_S 87), TC 36.35 ppm/C against
  36.10 in the CI of 2d61726, supply 0.317 %/V against 0.316. In the CI of 998fb06 with it every
  row stayed met; only the ff points and samples 2 to 4 moved (ff at 27 C 63.903 MHz against 63.879).

## F68. The ring's n1 keeper would cut RO's last pulse
- What: with a 0.5/0.26 um keeper (XP1E) on stage 1's output, an ENL fall while n1 is low would
  lift n1 within that half-cycle and cut the RO pulse in progress.
- Cause: the keeper was strong enough to move n1 before n5 falls and XP1 makes the real edge.
- Fix: XP1E is 0.15/2 um, about 1 uA at VSG 0.6 V, still far above XN1E's off leakage at 125 C. It
  lifts n1 by only a few tens of mV before XP1's edge.

## F69. The ring's supply switch on the source side moved the tuning and leaked
- What: a 100/0.13 um supply switch above the degeneration resistor moved the tuning by −0.6% and
  leaked 53 nA, and the pass device's source node emptied into VRING through the stop (+0.13 V).
- Cause: on the source side the switch's resistance adds to the degeneration (F29).
- Fix: a 20/0.13 um switch on the pass device's drain (XSW), with the bucket of F29.

## F70. The V-I amplifier's mirror left saturation at ff 125 C
- What: with X at 0.13 V at ff 125 C, M4 left saturation and stage 1's gain fell to about 10.
- Cause: X sits at Vgs(M3), which was that low there.
- Fix: M3 and M4 narrow and long (0.15/8 um, about 3 uA a square), so that X stays above 0.2 V.

## F71. The V-I amplifier took about 20 us to recover from its start-up overshoot
- What: with a fixed 0.1 uA tail, stage 1 took about 20 us to slew back after the start-up
  overshoot had pulled VG low.
- Cause: the slew rate of 0.1 uA into C_C.
- Fix: the tail M5 is biased from VG (W/L of M_R over 53, about 0.09 uA), so it grows while VG is
  low, and stage 1 slews back in about 5 us.

## F72. A PTAT cascode bias squeezed the V-I converter's output cascode at 125 C
- What: with the cascode's bias current I_C taken from the beta multiplier (PTAT), the output
  cascode was squeezed at 125 C.
- Fix: I_C follows I_REF (I_REF/8 through M8, M9 and M11), so that M_O's Vsd = I_C·R_C stays near
  0.2 V over temperature and corners (F26).

## F73. An off or standby written during a start raised EN_OUT for one reference cycle
- What: an off written just after run reached the sequencer in UP_RING, and EN_OUT rose for one
  reference cycle before the stop. Standby during a start, either mode during a wake and off in
  UP_VI or UP_AMP of a restart through PRESET did the same, at tt, ss and ff.
- Cause: UP_VI to UP_RING and WAKE_VI to WAKE_RING always went on to RUN, which raises EN_OUT, and
  only RUN looked at the mode.
- Fix: UP_RING and WAKE_RING go to STOP_OUT unless the mode is still run. Off ends a start or a
  wake at once while EN_RING is still low, and standby lets it reach EN_RING and go down as from
  run, so the part ends in standby (sequencer).
- Run: `scripts/logic_bench.py bench` with the case stop_during_start, on the RTL before and after
  the fix, 2026-12-22. The case stops at its first failure, so the other stops were seen in a
  scratch case of the same bench on the RTL before the fix.

## F74. After an abort the registers kept the codes that the command had dropped
- What: BAND, RN and CS written during a C_S command that standby then aborted read back as written
  (band 2, RN 199, CS 90 at tt), while the outputs carried the codes from before the command (band 1,
  RN 135, CS 58). ss and ff failed in the same way.
- Cause: the abort restored the codes on clk_ref but sent nothing back to the registers.
- Fix: the abort toggles the result, so the restored codes cross back to BAND, RN and CS as a
  result does (calibration). BUSY clears in the same bundle.
- Run: `scripts/logic_bench.py bench` with the case codes_after_abort, on the RTL before and after
  the fix, 2026-12-22.

## F75. Command 3 repeated worked on its own slopes
- What: after commands 2 and 3, a second command 3 ran two 256-cycle windows on R_N codes 0 and 255
  (16.4 ms) before it stopped with err_range, and a third ran the whole trim, set no err_range and
  left R_N at 0. This was the same at tt, ss and ff.
- Cause: tc_ready was never cleared, while command 3 overwrites the counts of command 2 with
  slopes. The second command 3 set err_range only because a count less a small slope is positive at
  both ends.
- Fix: command 2 clears tc_ready when it starts and sets it at its end, and command 3 clears it with
  its first slope (calibration). A command 3 without fresh counts now stops at once with err_range
  and leaves R_N as it was.
- Run: `scripts/logic_bench.py bench` with the case tc_second_repeated, on the RTL before and after
  the fix, 2026-12-22. The third command 3 was seen in a scratch case of four commands 3 in a row on
  the RTL before the fix.

## F76. The ISF bench's kicks were a steady current
- What: every kicked run drifted by about 500 ps a cycle against the reference run, as if the ring
  had moved 3% in frequency, whatever the node kicked.
- Cause: the kick source was a PULSE with a pulse width of 0, which ngspice reads as its default,
  the whole run, so the first kick never ended.
- Fix: each kick is a trapezoid with rise, width and fall of one step each, whose charge is the
  amplitude times two steps (benches/ring_isf.sp).
- Run: `scripts/spice_run.py benches/ring_isf.sp --corner tt` with band 1 and V_CNTRL 0.632 V,
  standalone, 2026-12-22.

## F77. The ISF's kicks covered a third of the cycle
- What: 30 kicks spaced 3 + 1/30 periods apart landed between phases 0.57 and 0.94 only.
- Cause: the spacing assumed 64.3 MHz, and the ring ran at 63.9 MHz. Three periods' error of 0.2 ns
  ate most of each 0.52 ns step in phase.
- Fix: kicks 3.618 periods apart, whose fraction is the golden ratio's, so they spread evenly over
  the cycle whatever the exact period. Each kick's phase is read from the reference run's edges.
- Run: the same standalone runs, 2026-12-22.

## F78. The points of a corner shared their block results
- What: the loop points and the model point of a corner took their block figures from whichever
  point measured them first, through build/blocks_cache (F64). The cache outlived the run, so a
  second sign-off in the same tree measured no block at all, and its logs looked as if it had
  (review finding D7).
- Cause: the cache was added to save minutes. Its key left out measure/, model/, the kit's model
  files and the simulator, and its data kept the first point's temperature only.
- Fix: the cache is gone. Each loop and model point measures its own blocks in its own run folder.
  To pay for it, a balance run stops as soon as the V-I converter shows its stalled state (12 s
  instead of a whole run of about 60 s before the start from EN), and a run at 0 or 85 °C takes its
  first clock from the run of the same codes at 27 °C, which removes most reruns of a guess more
  than 0.5% off.
- Run: `signoff sim signoff/nowvane.toml loop --corner tt --at temp=27` on the work tree, 2026-12-22:
  the blocks took 5.8 minutes, 4.8 of them the balance runs.
  `bash .ci/run` on a clean clone of 2d61726, nothing else simulating, 2026-12-22: every loop and
  model point ran 15 to 17 block runs of its own; a loop point's blocks and fit took 4.3 to 5.8
  minutes of its 9.5 to 12.9, and the whole run 36 minutes. The CI of 998fb06 the same way: 15 to
  17 block runs a point, 4.7 to 6.4 minutes of a loop point's 10.1 to 14.1, 38 minutes in all.

## F79. The loop and model benches ran only at the corners they knew by name
- What: at a corner that a configuration adds (another process, supply or passives), the loop and
  model benches stopped with a KeyError before any simulation (review finding D10).
- Cause: the first guess of a balance run looked the corner's name up in the standalone table of
  tt, ss and ff, and the closed loop chose its shunt by the corner's name. The standalone header
  loaded a diode section that the kit has only for tt, ss and ff.
- Fix: under the sign-off, process, resistor and capacitor corners come from SIGNOFF_PROCESS and the
  sections that the header loads, and the table serves standalone runs only. Skewed processes take
  the typical diode section. A known-answer test reads an fs header with bcs resistors and wcs MIM.
- Run: `signoff sim` of the loop bench at fs, 60 °C, 1.14 V, bcs resistors and wcs MIM, on a copy of
  the configuration with that corner added, 2026-12-22 (doc/other_corners.md).

## F80. C_F was measured through the OTA's offset
- What: two mismatch samples of another draw gave C_F of 5.6 and 9.0 pF for one 6.8 pF capacitor,
  and every per-sample figure of the model stood on it (review finding D11).
- Cause: benches/ota_gm.sp divided one slope by 5 mV plus an offset measured on a second copy of
  the OTA. In a mismatch sample each copy has its own random offset. At the corners the slope's
  drive also sat 10 to 35 mV from the point where the offset was measured, which biased C_F by -4 to
  +2%.
- Fix: one instance integrates 5 mV below and then 5 mV above its own balance, and C_F is the
  difference of the two currents over the difference of the two slopes, so neither offset nor G_m
  enters. A current of ±10 nA into VCNTRL gave the same C_F within 0.02%.
- Run: `signoff sim` of the deck alone at tt with six samples (seeds 1 to 6), 2026-12-22: 6.1155 to
  6.1175 pF against 6.1168 pF at the corner, where the old figure spread from 4.46 to 7.09 pF.

## F81. The short wake could not be reached from the register port
- What: integration's standby_and_back(0) woke through PRESET at tt, ss and ff, against the
  datasheet (review finding D9).
- Cause: the short wake needed RUN at the first clk_ref edge after STANDBY's entry. A RUN written
  once STATUS reads standby arrives at the third edge at the earliest, and the status crossing
  could delay that report to the third cycle.
- Fix: the sequencer counts the standby until RUN arrives and keeps V_CNTRL while the count is at
  most five cycles (SHORT_STANDBY), from a droop budget of 55 mV at 250 mV/ms. STATUS reads standby
  from DOWN_HOLD on, and the sequence polls STATUS every 5 µs while it waits for standby.
- Run: the cases standby_from_port, standby_bound and register_sequences on the sequencer before the
  fix fail at tt, ss and ff and pass after it (`scripts/logic_bench.py bench`, 2026-12-22).

## F82. The closed loop's settling was never judged
- What: every loop point was read from 3 to 4 µs whatever its state, and settle_drift_pct was
  printed but compared with nothing, so a loop that crawled would have been read mid-crawl as its
  lock (review finding D8).
- Fix: the row settle_drift holds the drift's magnitude to 0.1% at every loop point. While it is
  larger the bench runs the loop again with its window one microsecond later, at most twice, and
  then fails.
- Run: `signoff sim` of the loop bench at ss and 27 °C on a copy of the configuration whose loop
  command adds `--t-meas-us 1.5 --extensions 0`, 2026-12-22: drift +0.131% from 1.5 to 2.5 µs, and
  the row failed.

## F83. Balance runs of ten periods read low where SENSE still moves
- What: at ss with the final C_S code 22, balance runs of the bench's usual ten FVC periods read up
  to 0.064% low against runs of 24 periods. On the slope between 0 and 85 °C that made +5.2 ppm/°C
  of a shift that 24 periods put at −0.9 ppm/°C (finding D12).
- Cause: after ten periods the V-I converter's SENSE still moves about 0.1 mV a period, which the
  guard's limit of 0.1 mV a period lets through, and V_H follows it. The first guess's tolerance of
  0.5% adds up to 0.05%. Errors of this size move the TC trim's chosen R_N by several codes: two
  runs at fs, 60 °C, whose balance runs started from different first clocks, chose R_N 165 and 174.
- Fix: every balance run is now judged by its convergence and read at reltol 1e-5 (F86).
- Run: scripts/tc_order.py at ss on the model point of the CI of 2ac692a, 10 and 24 periods,
  2026-12-22, and the two loop runs at fs, 60 °C of doc/other_corners.md and of the work tree
  before it.

## F84. The first CLK_OUT pulse after a restart can still be cut
- What: with EN_OUT raised 500 ns after EN_RING, which stands for the reference cycle between them
  in every sequence, the first CLK_OUT pulse is 99.96% or more of a whole one at 16 phases of the
  ring, at V_CNTRL 0.3 and 0.632 V, at tt, ss and ff. The 83 to 93% of review case 3 came from
  outbuf_stop.sp, where EN_OUT rises 50 to 66 ns after EN_RING while the ring still recovers, and
  the sequences never do that. A finer sweep found a window of about 2.8 ps of the 7.7 ns period
  at tt and 0.3 V in which the first pulse falls below 95%, down to 79% (86% at ff).
- Cause: EN_OUT is asynchronous to the ring. When it rises just before outbuf's gating latch
  closes on RO's rise, the latch's enable node is only partly charged and resolves late.
- Fix: not made yet. EN_OUT would be synchronised to the ring before the latch (two flops on RO's
  falling edge). The sweep over 16 phases cannot find the window, so no row stands for it.
- Run: `scripts/spice_run.py benches/outbuf_restart.sp --corner tt` (and ss, ff), and a finer sweep
  between the two phases where the first rise moves by a period, 2026-12-22.

## F85. Three benches had gone stale
- What: fvc_phases.sp and fvc_restart.sp loaded PHS and PHSB with 30 fF each, for a sample switch on
  PHS that fvc_core no longer has. fvc_restart.sp failed at ss, where PRE's release can wait a whole
  FVC period (345 ns) and its 640 ns window ended before the first PH1. fvc_dnl.sp included
  fvc_phases by a path relative to the project's root, which a standalone run could not find.
- Fix: each phase is loaded with the gate charge that the extracted fvc_core draws on it plus 6 fF
  for a 30 um route (PHSB 31 fF, PHS 6.5 fF, PRE 17.5 fF), fvc_restart's window is 1 us, and
  fvc_dnl includes $ROOT/spice/fvc_phases.spice. Non-overlaps stay at 1.6 ns or more.
- Run: both phase benches at tt, ss and ff before and after, fvc_dnl standalone and under `signoff
  sim signoff/fvc_core.toml fvc --corner tt`, 2026-12-22.

## F86. The balance bench read at its integrator's noise
- What: at ss, 27 °C, 1.14 V (R_N 114, C_S 22) one 30-period balance run at reltol 1e-4 read
  64.021 MHz after 16 periods and 64.013 MHz after 20, where V_H stepped down 57 µV at the 17th
  period with no node of the V-I converter moving. The same run with other integrator settings
  settled at 64.013, 64.018 and 64.024 MHz. Under a 20 ppm convergence test at reltol 1e-4, about
  half the runs of a model point needed a rerun, and ss sample 1 failed one after five runs.
- Cause: the floating node ct of fvc_core keeps each period's Newton error (F43), and at reltol
  1e-4 that still moves V_H by tens of microvolts, 100 ppm of the balance. The old supply figure,
  two runs of ten periods 0.12 V apart with the OTA's current corrected by a G_m known to a few
  percent, was read no finer than about 0.5 %/V (review finding D16).
- Fix: every balance run is at reltol 1e-5, where the three settings agreed within 10 ppm, and runs
  16 periods. Its estimate must agree within 20 ppm with the estimate from its first 12 periods,
  each with its own G_m, else it runs again four periods longer at its own estimate. The supply
  ends are also clocked within 0.02% of their balance. Each point prints the supply figure's
  resolution, the two ends' convergence plus a tenth of their G_m correction, and fails above
  0.05 %/V. tests/cases/balance_ss_periods.json holds the 1e-4 run above, which the test rejects.
- Run: scripts/blocks.py's balance bench standalone at ss, 27 °C, 1.14 and 1.26 V, 30 periods, at
  reltol 1e-4 and 1e-5 and with the time step held at 0.25 ns; `signoff sim signoff/nowvane.toml
  model --corner ss,ff --samples 3` at reltol 1e-4 with the convergence test, 2026-12-22.

## F87. The V-I converter's offset sat in the supply path
- What: the supply row's mismatch samples at ss gave up to 1.12 %/V (sample 4 of the CI's draw;
  samples of other draws 1.31 and 1.61 %/V, review finding D14), with the nominal at 0.85 %/V.
- Cause: the OTA compared V_H with VREF while I_FVC was set by SENSE, which the V-I converter's
  amplifier holds at VREF plus its offset. F then goes as (VREF + V_os)/VREF, and with VREF = VDD/2
  a fixed offset costs V_os/(2·VREF²) of supply sensitivity, 0.14 %/V a millivolt. In ff sample 1
  the amplifier's offset was 1.82 mV, worth −0.35 %/V.
- Fix: SENSE leaves vi_conv as a port, and the OTA takes it as its reference. The loop then
  balances V_H against the voltage that sets I_FVC, and the amplifier's offset and finite gain
  divide out of F. doc/supply.md gives the terms of every sample.
- Run: `signoff sim signoff/nowvane.toml model --corner ss,ff --samples 3`, 2026-12-22.

## F88. The closed loop did not start at ss, 27 °C, 1.26 V with bcs passives
- What: the loop bench at that corner (review finding D19) calibrated and then stopped in its
  transient operating point, "timestep too small" with trouble at xdut.xvref.enb, after gmin and
  source stepping failed. Six of the nine loop points of the CI of c11dfbc needed source stepping.
- Cause: the loop deck holds only the analog core's state and the ring's five stage nodes, so the
  solver must find the divider's and the phase generator's nodes, which only leakage sets while RO
  is held. Newton went to NaN everywhere, and ENB is only the first unknown in the node order. With
  every node of the deck given an initial condition the same deck converged at once, with or
  without rshunt.
- Fix: landed as F90. A start tried outside CI takes the analog core from EN rising (power-on,
  uic) and the clock path from a run of the ring, divider, phases and output buffer at the start
  voltage, and gives all 402 nodes an initial condition. On the circuit of c11dfbc, with the OTA
  still referred to VREF, it met every loop row at the held-out corner (63.847 MHz, V_CNTRL 0.662 V)
  and at the nine CI points, and no loop log showed stepping. It was not run with the OTA on SENSE
  (F87).
- Run: `signoff sim` on a copy of the configuration with corner ss, 1.26 V, 27 °C, bcs resistors,
  MIM and HBT, and the nine loop points one at a time, 2026-12-22.


## F89. A balance run's clock swung ±2% at ss sample 1, −12.5 °C
- What: in the CI run of 433f1fd the TC run of ss sample 1 at −12.5 °C reran at 63.66, 64.49,
  63.54 and 64.91 MHz and failed after five runs, and the point with it.
- Cause: the G_m fitted to the run's own settling read 0.7 to 1.2 µS where the two settled runs
  give 2.14 µS (V_H 575.71 and 568.47 mV, the OTA's current −5.31 and +10.18 nA). With the OTA on
  SENSE (F87) the fit over a far-off run's large swing reads low, and half the G_m doubles the
  correction, so each rerun overshot the balance by more than the last missed it.
- Fix: where a rerun gives two settled runs at clocks whose V_H lie over 1 mV apart, G_m comes from
  their two DC points. On the two runs above both estimates fall within 0.03% of 63.94 MHz.
  tests/test_blocks.py runs a bench whose given G_m is half the true one from 1.3% off and finds the
  balance in three runs, where it failed after five without the pair.
- The same run's fault_circuit_model, whose OTA has a quarter of its G_m, failed its ss model point
  the same way (a TC run at −40 °C reran five times and its last transient found no operating
  point), so loop_bw gave no figure there and the fault was not counted as caught. The mend has not
  been run on that fault.
- Run: the CI run of 433f1fd (`bash .ci/run` on a clean clone, 2026-12-22), its ss_sample_1 run
  folder read with scripts/blocks.py's estimate; ss sample 1 again after the mend, `signoff sim
  signoff/nowvane.toml model --corner ss --samples 2` (0.666 %/V, 127.3 kHz).

## F90. The closed loop's start rested on the solver's stepping
- What: with the OTA on SENSE (F87) the loop deck still started as in F88. At tt, 27 °C its
  operating point, with only the analog core and the ring's five stages held, failed dynamic and
  true gmin stepping and was found by source stepping.
- Cause: the divider. Left without initial conditions it alone brings back source stepping, while
  the ring or the phase generator alone need gmin stepping, and vref_div and outbuf none. div16 is a
  TSPC counter whose nodes hold their level on gate charge for half a clock, so with RO standing
  still the solver has no state to find. vref_div's ENB, named at the held-out corner, is driven
  by its EN inverter and was only the first unknown when Newton diverged. No cell was changed,
  because keepers on div16 would load RO, and its nodes need a level only while the ring runs,
  which it does from t = 0 in the loop deck.
- Fix: scripts/loop_run.py gives every node an initial condition. The analog core's come from a
  power-on start with EN rising, 40 µs under uic (benches/loop_start.sp, SENSE now the top-level net
  VSENSE). The clock path's come from 1 µs of the ring, divider, phases and output buffer at the
  start voltage with the phases' EN low (benches/loop_ring.sp), whose last two divider periods must
  hold 16 ring cycles each. With V_CNTRL's own, 403 of the deck's 451 circuit nodes get one, the
  other 48 are driven by sources, and the models' inner nodes follow from their terminals.
  benches/loop_op.sp and rshunt are gone, and the bench fails when the closed loop's log shows gmin
  or source stepping.
- Run: `signoff sim signoff/nowvane.toml loop --corner tt --at temp=27` (63.848 MHz, V_CNTRL
  0.632 V, spur −60.4 dBc, model 3.5%, duty 51.9%), the held-out corner of doc/other_corners.md,
  and 2 ps of the tt loop deck with each block's initial conditions left out, 2026-12-23.

## F91. Balance runs took most of the CI's CPU, and every rerun started again
- What: the CI of 433f1fd took 93 minutes and 536 core-minutes. Its model points ran 18 to 33
  balance runs each, about two of them from EN rising and six reruns from scratch, and the TC and
  supply runs alone took two thirds of a model point.
- Cause: a rerun began again from the operating point, or from EN, with four more periods. About
  one TC or supply run in three found the V-I converter stalled at its operating point and started
  from EN, 12 µs more of simulation. The G_m fitted to a run's own settling read 2.36 µS at tt,
  27 °C, R_N 144, C_S 50, where two settled runs give 2.91 µS and the OTA bench 2.90 µS, so a
  run clocked 0.7% off gave an estimate still 0.2% off and needed another rerun.
- Fix: every run ends half a ring cycle into count 0 and writes the state of every node there. A
  rerun continues from that state for ten periods, with the divider's sources taking up the count
  where it stopped. The first try continued from the end of a period instead, where the sources
  restart at count 0 while the state holds count 15, and it kicked VREF by 40 mV. The TC and supply
  runs start hot from the FVC's and the phases' state at the end of the nearest block run, and the
  operating point finds the DC bias afresh: at tt one of nine still stalled, against three of nine
  before. The given G_m comes before the fitted one. Every run takes reltol 1e-5 (D16) and trtol
  30, which cuts a run of 16 periods at tt from 59 to 43 s at 2.7 ppm from the default's balance.
  The ss and ff mismatch samples, which no TC row reads, leave the TC sweep out, and
  fault_circuit_model is aimed at the OTA bench's G_m instead of a model point at each corner.
- Run: standalone runs of benches/fvc_balance.sp on the extracted core at tt, 27 °C, and `signoff
  sim signoff/nowvane.toml model --corner tt --samples 0` with nothing else running: 8.5 minutes and
  19 core-minutes (TC 25.5 ppm/°C, supply 0.27 %/V), 2026-12-23.
- Result: the CI run of 0e1b9f3 took 83 minutes and 566 core-minutes alone on 8 cores, against 93
  and 536 before. The faults fell from 26 minutes to 2.5, and the spec's rows grew from 67 to 80,
  because every run now reads to 20 ppm at reltol 1e-5 where most read to 100 ppm at 1e-4. The
  review's 41 minutes and 285 core-minutes are not met (pending row ci_minutes), the second attempt
  after F44's.
- In the same run a hot start of tt sample 4 at −40 °C found no operating point (gmin and source
  stepping failed), which failed that model point. A hot start now falls back to EN rising, as a
  cold start does (tests/test_blocks.py). The same run, repeated alone with that sample's header,
  netlist and hot-start state from the CI's run folder, started from EN and converged in three runs
  at 63.7265 MHz (9 ppm resolution), 2026-12-23. The mend has not been through a whole CI run.

## F92. The samples' bandwidth at ss fell below 100 kHz because IOTA's multiplier left weak inversion
- What: in the CI run of 433f1fd ss sample 2 gave a loop bandwidth of 89.8 kHz (K_I 0.115), under
  the specification's 100 kHz, with the ss corner at 119.6 kHz and the ff corner at 299 kHz. The
  model's K_I spread 2.5 times over the corners and samples, against 2.6 times that the window
  allows, so no C_F or bias current could centre it with more than 10% of margin either way.
- Cause: K_I goes as G_m/C_F times |K_vco| at lock. The MIM corner (C_F +9% at ss) and the band's
  |K_vco| (267 MHz/V at ss, 207 at ff) nearly cancel, but G_m at the model points ran from 1.75 µS
  (ss, 125 °C) to 3.41 µS (ff, −40 °C). With the OTA on its V-I converter bias, IOTA came out
  0.186 µA at ss and 0.303 µA at ff, at 27 °C, where rppd's corners alone allow ±10%. The cascode
  M_B6 (W/L 0.025, V_GS about 0.48 V at ss) put M_B2's drain at 0.088 V with its source at 0.05 V,
  so M_B2 ran in triode at ss and I_B fell short of Vt·ln(8)/R_B. This is also most of the G_m
  that F27 found falling with temperature.
- Fix: M_B6 at W/L 2 (V_GS about 0.3 V), so that M_B2 keeps at least 0.22 V across it at every
  corner, and M_B1 and M_B2 at four times their area (same W/L) for matching. G_m then follows
  R_B: on an OTA fed by the V-I converter, G_m is 2.60 µS at ss 125 °C, 3.08 µS at tt 27 °C and
  3.66 µS at ff −40 °C (before, 1.93, 2.91 and 3.60 µS), and IOTA's mismatch sigma over 24 tt
  draws fell from 4.1% to 3.2%. R_B is 3% longer, which centres the model's bandwidth in the
  window. C_F is unchanged, so the spur's ripple, the standby droop and the area of C_F stay as
  they were. The V-I converter grows by 337 µm².
- The analysis took each model point of that CI run, scaled its G_m by the new bias against the old
  at its corner and temperature, and kept everything else. It gave 132 to 306 kHz over the 15
  points (phase margin at least 64°), a margin of 1.31 either way, where scaling C_F alone gave at
  best 111 to 362 kHz. In the transistor runs below ss sample 2 reads 145 kHz because its in-situ
  G_m at 0 °C (R_N 16, 3.47 µS against 2.43 µS at R_N 255) tilts the line that the model
  extrapolates to 125 °C. The same run gave 2.66 µS before the change.
- Run: benches of vi_conv and the OTA standalone at tt, ss and ff, −40, 27 and 125 °C; `signoff sim
  signoff/nowvane.toml model --corner ss --samples 2 -j 1` and `model --corner ff --samples 0`,
  2026-12-23.

## F93. Hot starts found the V-I converter stalled, and cold block runs paid for EN rising
- What: in the CI run of 0e1b9f3, 61 of the model points' hot-started TC and supply runs found the
  V-I converter stalled (SENSE about 450 mV from VREF) after their 16 periods, and then started again
  from EN rising. Every hot start's operating point failed gmin and source stepping before the
  transient operating point found it, about 20 s of a 67 s run at tt, −40 °C. All eight block runs of
  a fit started from EN, 12 µs of start each, after an operating point that stalled.
- Cause: the hot start held only the FVC's and the phases' nodes, so the operating point looked for
  the V-I converter's bias from nothing and fell into its stalled state. Holding every node of the
  other run's state instead (a first try) kept the converter running, but the bias then had to
  settle from another temperature's values inside the clocked run: at tt the TC runs moved by 40 to
  600 ppm over their last four periods and needed up to four continuations.
- Fix: a hot start holds the FVC's and the phases' nodes and gives every other node of the nearest
  run's end state as a .nodeset, so the operating point converges in a few iterations to the DC bias
  at the run's own codes and temperature with the converter running. A block run after the first at
  its temperature starts hot in the same way from the trim temperature's run nearest its R_N code.
  The first run at each temperature still starts from EN, for the decay, the first sample's kick and
  the in-situ G_m: hot starts begin near balance, and their V_H swing gave 1.4 to 2.3 µS where cold
  starts give 2.7 to 2.9 µS.
- Run: at tt, −40 °C, R_N 141, C_S 50 the hot start with .nodeset took 47 s where the one with the
  FVC's nodes alone took 67 s, and both ended within 2 µV on V_H (runs of benches/fvc_balance.sp
  from the CI's run folder, alone, 2026-12-23). `signoff sim signoff/nowvane.toml model --corner tt
  --samples 0`, beside four other runs: 25 balance runs where the CI of 0e1b9f3 made 38, 11 for the
  TC and supply points where it made 20, codes R_N 141 and C_S 50 as before, TC 24.0 ppm/°C (24.2),
  supply 0.247 %/V (0.248) at 0.026 %/V resolution, the seven TC balances within 74 ppm of the CI's,
  inside their printed 130 ppm, and G_m 2.84, 2.86 and 2.76 µS at 0, 27 and 85 °C (2.88, 2.88, 2.74).
  By simulated time, starts and operating points, the balance runs of that point cost about half of
  what they did. This is the third attempt on ci_minutes after F44 and F91.
- Result: the CI run of f65e725 (`bash .ci/run`, clean clone, empty HOME, 8 cores, 2026-12-23) took
  80 minutes and 600 core-minutes by bash's `times` (611 by /proc/stat, with up to three standalone
  ngspice runs of this session beside it for its last 25 minutes), against 83 and 566 before. The
  TC and supply points made 9 to 13 balance runs at tt, ss and ff where they made 17 to 20, but the
  same commit added the R_P trim's table to every point, a balance run and a calibration for each
  anchor of the loop points (three at every ss and ff loop point, because R_N moved by a code
  between anchors, F98), the gate bench and the longer logic bench. The review's 41 minutes and 285
  core-minutes stay unmet after three attempts (pending row ci_minutes).

## F94. The R_P fine trim's gate current made its lower bits heavier at ff
- What: the first fine trim, with 300 µm switches on bits 0 to 2, 200 µm on bit 3 and 120 µm on
  bit 4, gave a step of 0.0344% from code 15 to 16 at ff, 27 °C, 1.26 V, against 0.041% on average:
  a DNL of −0.16 LSB. At tt the same step was short by 0.03 LSB.
- Cause: the on switches' thin oxide passes gate current, 0.22 µA in all at ff (3.8% of I_REF) and
  0.04 µA at tt. It leaves each switch into the string and flows to VSS through the bits below, so
  the amplifier holds SENSE with less I_REF: every bit reads heavier by the gate current of the
  switches above it over I_REF, 3.2% for bit 0 at ff. The code 16 step loses the excess of bits 0
  to 3, in gate width 15·W4 + 7·W3 + 3·W2 + W1.
- Fix: the widths taper towards the top of the trim (80, 120, 180, 300 and 400 µm for bits 4 to
  0). That holds the code 16 DNL at −0.10 LSB at ff for 19 Ω of R_on in the path, against 14 Ω
  before. A narrower switch trades gate current for R_on one for one at a given L, and a longer L
  only makes it worse (gate current times R_on goes as L²; this NMOS also leaks more at longer L).
- Run: scripts/blocks.py measure_rp_trim at ff, R_N 128, standalone (benches/vi_rp.sp at −40, 27
  and 125 °C), 2026-12-23.

## F95. With EN low, the trim left R_REF open and RTOP floated up
- What: once EN gated the trim switches (so that their gate current stops in the off state),
  benches/vi_conv.sp drew 5.3 µA with EN low at ff, −40 °C, against 3.6 nA before.
- Cause: with every trim switch open nothing held the foot of R_P, and leakage took RTOP and SENSE
  to 0.47 V, which biased the OTA-side load on SENSE.
- Fix: a 1 µm NMOS on ENB holds the foot of R_P at VSS while EN is low. The off current is 3.9 nA
  at tt, 43.8 nA at ss (125 °C) and 4.1 nA at ff, against 3.5, 41.1 and 3.6 nA before the trim.
- Run: benches/vi_conv.sp standalone at tt, ss and ff, 2026-12-23.

## F96. The short wake counted from HOLD's rise could not be reached from the register port
- What: with the standby counted from HOLD's rise instead of STANDBY's entry (review finding D17)
  and the bound kept at five cycles, integration's standby_and_back(0) woke through PRESET at tt.
  The cases standby_from_port and register_sequences failed ("standby of 0 us: PRESET raised on
  wake"), and standby_bound passed.
- Cause: STATUS learnt of standby only through the status bundle. STOP_OUT's state opens a transfer
  one cycle before HOLD rises, so the bundle carries standby at the third clk_ref edge after that
  rise, and a RUN written at once arrives three edges later, at cycle 6 of the new count. The old
  count hid this by starting one cycle late, which was the extra cycle of float that D17 found.
- Fix: the sequencer drives a standby flop (DOWN_HOLD or STANDBY) through its own two-flop
  synchroniser into clk_bus, and STATUS reads standby from it. STATUS then shows standby two bus
  cycles after HOLD's rise, a RUN written at once arrives at cycle 3, and a host may wait up to
  80 µs after its read (92 µs or more always restarts).
- Run: the cases standby_bound, standby_from_port and register_sequences at tt, run alone through
  scripts/logic_bench.py's simulate with the standby input of regs tied low, and then with it
  connected (HOLD high for 5 cycles, 152.6 µs), 2026-12-23.

## F97. The short wake does not keep V_CNTRL within 53 mV at 125 °C
- What: with the ring on V_CNTRL and the enables stepped as the sequencer steps them
  (benches/ring_standby.sp), V_CNTRL is 160.6 mV below its value at HOLD's rise when the ring
  restarts after the eight cycles that the sequencer floats C_F at tt 125 °C, and the ring starts
  51% fast. The budget is 53 mV (review finding D17). At ff 125 °C even the shortest wake, four
  cycles from HOLD's rise to EN_RING, restarts 97.5 mV low (26.7% fast).
- Cause: three effects, none of them in benches/ota_standby.sp. Near lock at 125 °C the PRESET
  switch leaks C_F toward VPRE = 0 V at 0.9 V/ms at tt and 2.3 V/ms at ff. Without that switch
  the OTA alone leaks +20 mV/ms at ff 125 °C, against −5.6 V/ms with it. The old bench's 250 mV/ms is
  the average from 0.1 to 2 ms of a discharge that is over before 1 ms. The ring's stop lifts
  V_CNTRL by 33 to 58 mV as the pass PMOS's drain rises to VDD. Then VRING leaks from 0.51 to 0.55 V
  down to 0.05 to 0.06 V within four cycles, so the restart charges an empty decap and pulls V_CNTRL
  down by 34 to 85 mV, more than the stop lifted it.
- Not fixed: the bound that keeps 53 mV is four floated cycles at tt and none at ff (doc/droop.md).
  The cures lie in rtl/ and spice/: every wake through PRESET (183 µs to EN_OUT either way), or a
  PRESET switch that leaks less in standby and a VRING that is held or restored before the restart.
  The PRESET switch's leak is gone since F102, which leaves six floated cycles at ff 125 °C.
- Run: `python3 scripts/spice_run.py benches/ring_standby.sp --corner C --temp T -D vc0=V -D b0=B0
  -D b1=B1 -D nwake=N`, at 125 °C tt with N = 4, 5 and 8, ss with 4 and ff with 4 and 8, and at
  tt 27 °C with 8; the OTA alone with and without XMPR and the HOLD switches at ff 125 °C from
  0.78 V, 2026-12-23.

## F98. The loop after the R_P trim landed where the fitted model put it, up to 0.16% from 64 MHz
- What: with the R_P search in the calibration, the transistor loop at tt, 27 °C ran at 63.938 MHz,
  0.002 MHz inside freq_fine_27c's ±0.1%, and 0.124% below the model's 64.017 MHz at its codes. With
  the model anchored once (below), tt gave 63.987 and ss 64.024 MHz, but ff 63.895 MHz, 0.16% low.
- Cause: the RTL calibrates against the model, and the model's balance law is fitted at C_S 64 and
  104. At the codes the calibration found it read 0.097% (tt), −0.110% (ss) and 0.019% (ff) off the
  balance bench, more than the fine trim's target allows. At ff the anchored search then moved C_S
  from 87 to 86, and the bank's step there was 0.13% smaller than the law's, which the R_P search
  took up with six codes the wrong way.
- Fix: each loop point runs one balance run at the calibrated codes, 27 °C, scales the model's law
  to it, and calibrates again, as the chip's own count would see its own clock. Where C_S or R_N
  then move, the anchor moves to the new codes, three times at most. The closed loop runs about
  0.03% below the balance bench at the same codes (CI of 0e1b9f3: −0.033, −0.022 and −0.035% at tt,
  ss and ff).
- Run: `signoff sim signoff/nowvane.toml loop --corner C --samples 0 --at temp=27`, tt before the
  anchor and tt, ss and ff with one anchor, 2026-12-23, beside other runs. These were the first two
  attempts on freq_fine_27c. The third, with the moving anchor, gave 63.972 MHz at ff (two anchors,
  C_S 86, R_P 19, the model 0.020% above the loop), on the schematic FVC core, 2026-12-23.

## F99. CLK_OUT's first or last pulse could be cut by EN_OUT's timing (F84, finding D15)
- What: outbuf passed EN_OUT to its gate through a transmission gate held by a weak keeper. With
  EN_OUT rising within about 3 ps before RO's rise, the first CLK_OUT pulse came out at 79% of a
  whole one (tt, V_CNTRL 0.3 V), and the falling edge had the same aperture.
- Cause: EN_OUT is asynchronous to the ring, and the latch closed on RO's rise with its enable node
  half charged.
- Fix: two flops on IN's falling edge with clocked feedback in every latch. The second flop's slave
  is the gating latch, open only while IN is low, so the gate's enable moves only between pulses.
  A slow clear (CLR) holds the enable low once EN has been low for 200 ns (ff) to 470 ns (ss), so
  flops left high by power-up or by an asynchronous reset that stops the ring cannot pass its first
  pulses. The gate now follows EN_OUT 1.5 to 2.5 periods later.
- Run: `signoff sim signoff/nowvane.toml gate --corner C --samples 0`, C = tt, ss, ff, 2026-12-23
  (doc/gate.md).

## F100. The synchroniser's clock was a single small inverter, and the flop sampled 200 ps late
- What: in the first cut, the local clock that IN fed through one 0.45/0.3 um inverter fell 200 ps
  after IN's half-VDD point, with edges of about 200 ps, and for 100 ps the master's transmission
  gate and its feedback conducted together. q1's delay grew by about 80 ps a decade of EN's distance
  from the sampling edge.
- Cause: RO falls in about 250 ps, and that one inverter drove both flops' 6 fF of clock gates.
- Fix: three inverters (IN still sees 0.75 um of gate), the master's feedback with its clock
  devices at the rails at twice the width, and minimum slave transmission gates on the master's
  loop. The sampling edge now sits 48 to 164 ps after IN's half-VDD point at every corner.
- Run: benches/gate_search.sp at tt, V_CNTRL 0.3 V, before and after, 2026-12-23.

## F101. The gate search's bisection stopped at 0.1 ps
- What: the bisection of EN's edge time in benches/gate_search.sp reported brackets of 1e-19 s,
  but every run below about 3e-14 s from the edge gave the same q1 delay.
- Cause: alterparam passes a value with six significant digits, 0.1 ps at 17 ns.
- Fix: EN's PWL is set from .control as a vector with alter, which keeps the time to about 1 fs.
  Below about 1e-13 s the solver's own noise on the edge's position (at reltol 1e-3) still shows,
  and a reltol of 1e-5 ran eight times slower without removing it on EN's falling edge, so the
  resolution fit stops at 1e-13 s.
- Run: `scripts/bench.py gate` pieces at tt, V_CNTRL 0.3 V, 2026-12-23.

## F102. With the PRESET leak gone, the seven-cycle wake at ff 125 °C restarts 60.7 mV high
- What: the two-NMOS PRESET switch (spice/ota.spice) keeps C_F in standby, but at ff 125 °C the wake
  after seven floated cycles, which SHORT_STANDBY = 5 allows, restarts 60.7 mV above V_CNTRL at
  HOLD's rise and 17.5% slow, and at ff 27 °C 53.3 mV high. Six cycles give 52.3 and 45.8 mV,
  inside the 53 mV budget by 0.7 mV at 125 °C. On the
  way, a long, narrow single switch (0.15/10 µm) still lost 4.0 nA of C_F at ff 125 °C from 0.78 V,
  against 35.9 nA for the old 1/0.5 µm one, and was dropped.
- Cause: the old switch's leak had hidden the ring's own pull on V_CNTRL. The stop lifts V_CNTRL by
  62 mV at ff, and the pass PMOS's gate current (2.2 nA with source and drain at VDD) then raises it
  by 252 mV/ms. The restart takes back only 49 to 54 mV. A long device lowers subthreshold leakage
  only by its W/L, which was not enough at Vgs = 0 and 125 °C.
- Fix: the switch is two NMOS of 2/0.5 µm in series, with the node between them pulled to VDD while
  PRESET is low, so the V_CNTRL side sits with its gate at least 0.55 V below its source. C_F loses
  6 pA at ff 125 °C. The bound that keeps 53 mV at every corner is six floated cycles
  (SHORT_STANDBY = 4), set by ff. Not fixed: the ring's stop kick and gate current, which need the
  pass PMOS's gate drive cut while stopped (doc/droop.md).
- Run: `python3 scripts/spice_run.py benches/ring_standby.sp --corner C --temp T -D vc0=V -D b0=B0
  -D b1=B1 -D nwake=N`, at 125 °C tt and ss with N = 4 and 7, ff with 4 to 7, tt 27 and −40 °C
  with 7, ff 27 °C with 6 and 7, ff −40 °C with 7; the switch options alone at an operating point at
  125 °C, 2026-12-23.

## F103. The closed loop at ss, 27 °C stopped on a timestep too small in the new output buffer
- What: in the CI run of f65e725 the loop point at ss, 27 °C stopped 1.49 µs into its closed loop
  ("Timestep too small", ngspice naming xdut.xvref.enb), so six of its rows had no figure. The other
  eight loop points ran.
- Cause: the synchronised outbuf (F99) has stack and slave nodes (s1, s2, their feedback stacks,
  the NOR's series node and CLR) that held only junction charge. The same deck from the CI's run
  folder with the old outbuf ran past 2.9 µs.
- Fix: 0.2 fF of estimated wiring on each of those nodes, as on the buffer's other internal nodes.
  The same deck from the CI's run folder then ran its whole 6 µs.
- Run: the CI's ss_temp_27 deck (benches/loop.sp with its codes R_N 116, C_S 22, R_P 13 and its
  initial conditions) repeated with ngspice as it was, with the old outbuf, and with the wiring
  added, 2026-12-23, beside the CI's last minutes. After the mend, `signoff sim
  signoff/nowvane.toml loop --corner ss --samples 0 --at temp=27` met every loop row (64.026 MHz,
  drift 0.060%), the gate bench gave a worst pulse of 99.995, 99.994 and 100.289% at tt, ss and ff,
  the stop bench at tt 100.00 and 100.02%, and the logic bench 73 cases with no failure, 2026-12-23.
  Not through a whole CI run.

## F104. The wiring of F103 moved the closed loop's timestep failure to other points
- What: in the CI run of fb7dbf3 (`bash .ci/run`, clean clone, empty HOME, 2026-12-23) the loop
  points at tt 27 °C and ss −40 °C stopped on "Timestep too small" (at 1.098 µs, and at 4.029 µs
  just after the C_S step), where the ss 27 °C point had stopped in the CI of f65e725.
- Cause, as the runs below point to it: the trapezoidal rule's undamped ringing on the small stack
  and slave nodes of the synchronised output buffer (F99). In the tt deck the steps of dozens of
  nodes alternated in sign from one time point to the next, and at a falling RO edge Newton found no
  step at all. A damped rule cured it; which node's equation failed first was not found. The same tt deck with the
  buffer as it was before F103 ran past the failure, so F103's wiring only moved it. The failure time
  was the same in three runs with different time-point histories.
- Fix: `option xmu=0.45` in benches/loop.sp, which damps the rule a little towards backward Euler.
  F103's wiring stays as estimated wiring.
- Run: the CI's own decks from their run folders, cut at 1.2 µs for tt 27 °C and whole for ss
  −40 °C (fb7dbf3) and ss 27 °C (f65e725, before F103), 2026-12-23, beside that CI run. tt 27 °C:
  as it was, failed at 1.098 µs; with xmu 0.45, passed with 9,046 time points; with reltol 5e-4,
  passed with 13,815; with method gear, passed with 16,664; with F103's wiring removed, passed with
  8,638. ss −40 °C and ss 27 °C with xmu 0.45 ran past their failures and the C_S step.
  In the CI run of 006803f (`bash .ci/run`, clean clone, empty HOME, nothing beside it, 2026-12-23)
  all nine loop points ran their whole closed loop and met every loop row.

## F105. The sign-off took 101 minutes and 768 core-minutes, most of it in balance runs (D22)
- What: the CI of 18ec603, alone on 8 cores, took 101 minutes and 768 core-minutes, 19 minutes
  from CI's hard limit of 120, and a 2-core machine allows about 240 core-minutes. A tt loop point
  at 27 °C took 22.7 core-minutes by itself (7.5 of them in the closed loop) and the tt model point
  26.9 (`signoff sim` of each, with little else running, 2026-12-23).
- Cause: a balance run costs about 4 s of CPU an FVC period, because every edge of the divider's
  four sources is a breakpoint after which ngspice restarts from a step of a few picoseconds, about
  600 time points a period. Every hot start ran the 16 periods of a cold one, a cold run at R_N 16
  first tried the operating point that leaves the V-I converter stalled at every temperature, the
  supply ends were clocked from the model and needed a continuation each, and the ss and ff loop
  points re-anchored up to three times, cycling between two codes (D24).
- Fix, each shown on the same point before and after:
  - A first run that starts hot runs 12 periods under the same 20 ppm convergence test. Truncated
    to 12 periods, 12 of the 13 hot runs of the tt points agreed with their 16-period figure within
    10 ppm. The supply ends keep 16, because their start from another supply needed 13.
  - A cold run at R_N 16 starts from EN at once.
  - Time steps of at most 8 ns instead of 2 ns: 11% less time for −5 ppm on a hot run and 14% for
    −18 ppm on a cold one, within the 20 ppm standard.
  - The supply ends start from the end state of the trim temperature's run, clocked at its balance.
  - An anchor whose search returns to codes anchored before keeps the anchor whose balance run is
    nearer 64 MHz, so a point makes at most two anchors where it cycled.
  - The R_P table at steps of up to 100 ns gave every code's ratio to the printed digit in 61% of
    the time.
  - Not adopted: trtol 150 (44 s against 65 s, but about 100 ppm off and noisy), KLU (out of memory in
    the balance deck), smooth divider edges from B sources (fewer time points, 12% more time),
    100 ps edges (9% less time, 29 ppm off, and a change of the stimulus). A loop point's standby and
    V-I start-up runs take about 11 s of its 20 core-minutes and stay.
- Run: `signoff sim signoff/nowvane.toml loop --corner tt --at temp=27` and `signoff sim
  signoff/nowvane.toml model --corner tt --samples 0`, before (18ec603) and after (the tree that
  became a56cde0, whose supply ends still started with 12 periods and each needed a continuation),
  2026-12-23, with other short benches beside them:

  | Figure | tt loop 27 °C before | after | tt model before | after |
  |---|---|---|---|---|
  | codes (band, R_N, C_S, R_P) | 1, 141, 50, 15 | 1, 141, 50, 15 | 1, 141, 50, 17 | 1, 141, 50, 17 |
  | anchor balance (MHz) | 63.95496 | 63.95450 | | |
  | loop frequency (MHz); model error | 63.984; 3.68% | 63.984; 3.68% | | |
  | TC (ppm/°C); its resolution (ppm) | | | 23.650; 135 | 23.664; 123 |
  | supply (%/V); its resolution | | | 0.2507; 0.0282 | 0.2506; 0.0034 |
  | bandwidth (kHz); jitter (ps) | | | 221.23; 4.310 | 221.17; 4.310 |
  | core-minutes | 22.7 | 19.8 | 26.9 | 23.9 |

  With a56cde0 the ss and ff loop points at 27 °C (`signoff sim signoff/nowvane.toml loop --corner ss
  --at temp=27`, and ff, 2026-12-24) took 20.6 and 21.4 core-minutes. ss made one anchor where it
  had made three, and kept band 0, R_N 116, C_S 22, R_P 13 at 64.026 MHz as before (model error
  6.14% against 6.1%). ff cycled between R_N 181 and 182 over three anchors (63.962, 63.907 and
  63.986 MHz) and kept the last, R_N 181, C_S 86, R_P 20, where it had kept R_N 182, C_S 86, R_P 19:
  63.974 MHz against 63.968 before, model error 3.33% against 3.5%. Every loop row was met at both.
- Result: `bash .ci/run` on a clean clone of e57e175, empty HOME, alone on 8 cores, 2026-12-24:
  SIGNOFF PASS (41 of 41 items, 3 of 3 faults) in 75 minutes and 568 core-minutes, against 101 and
  768 for 18ec603. That run also carries the new ota and gain benches (3.8 core-minutes), the droop
  bench's second offset sign (28.0 core-minutes for the bench, which took 5.4 to 5.5 minutes a point
  with one sign) and the OTA's start from EN inside every point's block runs (not measured apart). Every loop point made one anchor and took 18.6 to 22.2 core-minutes. The 380 core-minutes
  and 50 minutes of architecture section 4 are not met: this is the fourth attempt on ci_minutes
  after F44, F91 and F93, and the row stays pending with this figure. What is left is about 4 s of
  CPU an FVC period in every balance run, 8 to 16 of them a point, and 7 to 8 minutes of closed loop
  a loop point.
## F106. With HOLD released on the OTA's offset, the short wake's droop passed its 53 mV budget
- What: with the wake stepped as rtl/sequencer.sv steps it (HOLD falling with EN_RING's rise) and the
  OTA's reference 1.8 mV above VREF, the longest short wake at ff 125 °C started the loop 53.005 mV
  above the held V_CNTRL, over the 53 mV of row wake_droop by 5 µV. With the reference 1.8 mV below
  VREF it read 52.06 mV, and the bench with HOLD held through the wake had read 52.79 mV (CI of
  006803f).
- Cause: in WAKE_AMP the offset swings the OTA's isolated output node, to 1.04 V (0.16 V above
  V_CNTRL) at +1.8 mV and to 0.63 V at −1.8 mV, and its charge joins C_F when HOLD falls. The restart
  step was −50.1 mV at +1.8 mV against −51.8 mV at −1.8 mV, a release of about ±0.8 mV, on a budget
  that had 0.2 mV of margin over a sum of +62, +41 and −51 mV.
- Fix: none in the circuit. The 53 mV budget stood in for the first count after the wake, which the
  bench now measures with the loop closed by a stand-in for the FVC: at most 1.12 of the monitor's
  ±9 counts, and within 0.5% 4.1 µs after EN_RING, 26 µs before EN_OUT. Rows wake_first_count and
  wake_recover hold those, wake_droop stays printed and gates nothing, and SHORT_STANDBY stays at 4
  (doc/droop.md).
- Run: `signoff sim signoff/nowvane.toml droop --corner ff --samples 0 --at temp=125`, commit 9b2bb04,
  2026-12-24, and the same deck once before commit c866661 with the same figures.
## F107. The OTA bench on the V-I converter's bias found the converter stalled at its operating point
- What: with benches/ota_gm.sp fed from vi_conv's IOTA and SENSE (finding D20), the operating point
  with EN high put SENSE 453 mV below VREF at tt 27 °C, where IOTA is near zero. Nodesets on eight
  of the converter's nodes (SENSE, RTOP, RJ, VG, X, D1, TL, VPB) did not hold it at tt or ff (228 mV
  below at ff −40 °C). With every node's nodeset from a start at 125 °C, the sweep at −40 °C of the same
  ss run fell back into the stalled state.
- Cause: the stalled solution of F36, which ngspice's operating point finds whatever the nodesets
  on a few nodes say.
- Fix: every OTA run starts from benches/ota_start.sp, the divider, the converter and the OTA from
  EN rising for 40 µs at the same temperature. Its last values are a nodeset on every node and an
  initial condition on the divider's and the converter's nodes for the C_F run (which otherwise fell
  into the stalled state at its own operating point and read C_F as 0.86 pF). Without the nodesets on
  the driven nets, the sweep at 27 °C after those at −40 and 0 °C went into endless gmin stepping. The
  in-deck sweep over temperature is gone: G_m at 0, 27 and 85 °C comes from a start and a short run at
  each.
- Run: `build/venv/bin/python scripts/spice_run.py benches/ota_gm.sp --corner tt` and ff, ss, with
  and without the nodeset files, 2026-12-24.

## F108. The OTA's gain sweep on the V-I converter's bias took a minute at ff −40 °C
- What: the whole OTA bench at ff −40 °C took 80 s, 70 of them in the gain sweep over V_CNTRL, where
  the points from 0.2 to 0.3 V failed Newton and went through dynamic and true gmin stepping (both
  failed) before source stepping converged, each on the whole V-I converter.
- Cause: the OTA's output devices change region there; with the ideal bias the same points failed
  too, but cost little.
- Fix: `option gminsteps=0`, so that a failed point goes straight to source stepping, and the sweep
  starts at 0.28 V, which still gives the 0.3 V point. The figures stayed within 0.004 dB. The bench
  at ff −40 °C now takes 26 s, at tt and ss 13 to 15 s.
- Run: the bench's deck from its run folder at ff −40 °C, as it was and with each change, 2026-12-24.

## F109. The FVC decay run showed no decay at 0.9 of the balance current
- What: benches/fvc_decay.sp at tt with I_FVC at 0.9 of the balance current at C_S code 64 held
  V_H at 0.5859 V from the first sample on, and the bench read no ratio.
- Cause: C_S at code 64 acted as 1.93 pF in that run (I_FVC·T/V_e), not the 2.095 pF of CS_BASE and
  CS_STEP, so the run settled 14 mV from the preset level, and PRE's release in PH2 left VCAP near its settled
  value. The steps after the first were below the 0.5 mV floor.
- Fix: 0.75 of the balance current, so that V_H settles 0.1 to 0.15 V away and five steps are above
  the floor. a then read 0.401 on the schematic core and 0.370 on the extracted one at tt, against
  0.405 from the model's balance runs (tests/cases/model_tt.json).
- Run: `build/venv/bin/python scripts/bench.py gain --corner tt`, 2026-12-24.

## F110. F92's slip stays inside the bandwidth window, so the model row's fault is a mirror ratio
- What: with M_B6 back at W/L 0.025 (w 0.15 µm, l 6 µm), the gain bench read G_m 1.91 µS and
  132.6 kHz at ss and 223.2 kHz at tt, inside 100 to 400 kHz; ota_gm (1.91 against 2.2 µS) catches it.
  M_B2 at 16 fingers instead of 8 read 399.8 kHz at ff, 313.7 at tt and 256.5 at ss, also inside.
- Cause: the bench's bandwidth runs from 200 kHz at ss to 322 kHz at ff, and a bias slip that moves
  G_m by a quarter keeps K_I inside the window at every corner.
- Fix: fault_circuit_model is M_B5, IOTA's copy, at twice its diode's width. IOTA doubles, G_m rises
  by about half, and gain_bw reads 416.5 kHz at tt and 501.0 kHz at ff (350.8 kHz at ss).
- Run: `signoff sim signoff/nowvane.toml gain --corner C --samples 0` on a copy of the clone with each
  slip applied (54dd22b), 2026-12-24.

## F111. Balance runs continued for an estimate still moving, and cold starts kept for G_m (D22, D23)
- What: in the CI of e57e175, 104 balance runs were continuations of another: 70 because the
  estimate moved 20 to 265 ppm over its last four periods, 31 because the clock was off, 3 because
  SENSE still moved. They took 1,030 of the 4,960 clocked FVC periods, each continuation 10 periods
  at a new clock. 72 runs started from EN, three a point, two of them at 0 and 85 °C only for the
  in-situ G_m, the decay and the kick there. The ss model point took 34.5 core-minutes.
- Cause: the estimate took V_H's settled value from its geometric tail but the OTA's current of
  the last period. The current follows V_H at the run's own G_m, about half the given one where
  SENSE moves with V_H (F91), so V_H at balance carried the unmatched part of V_H's step and
  settled at V_H's ratio. A run still settling at a clock within 0.5% of its estimate was moved to
  that estimate anyway, which kicked V_H again.
- Fix, shown on the same points before and after:
  - The OTA's current takes the rest of its settling at V_H's ratio, so the estimate's limit is the
    same and it gets there sooner. Replayed on the waveforms of the CI's run folder by a scratch
    script (not kept), truncated and judged by the same 20 ppm test, 156 of the 190 hot first runs
    of e57e175 passed within 10 periods (the old estimate: 45). Over the 214 runs that needed no new
    clock, the new estimate at its first pass lay -53 to +16 ppm from the accepted figure (median
    -0.2, tenth to ninetieth percentile -11 to +2), the worst at cold starts at 0 and 85 °C, which
    no longer exist.
  - A hot first run takes 10 periods, a cold one 12 (the supply ends keep 16). A run still settling
    at a clock within its tolerance goes on for 4 periods at that clock and is judged with the
    periods before; up to 12 runs.
  - G_m comes from the OTA bench on the V-I converter's bias at -40, 27 and 125 °C (D23), so the runs
    at 0 and 85 °C start hot from the 27 °C run of their R_N code, as the TC sweep's do. The balance
    runs' in-situ G_m cross-checks it within 0.6 to 1.5 times: from a pair of settled runs at two
    clocks where a run has one, else from the cold run's settling. At the held-out sf corner the
    cold run, clocked 1.4% off, read 0.47 times the bench's, and its pair 1.0003 (3.343 against
    3.342 uS).
  - The second supply end is clocked where the first end's result puts it on a line through the
    trim temperature's run.
  - The TC sweep goes out from the trim temperature in two chains, each temperature starting from
    the run of the same codes next to it toward 27 °C. From the nearest block run, at other codes,
    the ss point's 57.5 °C run found the V-I converter stalled and started again from EN (61
    periods), and its 125 °C run needed five continuations.
- Run: `signoff sim signoff/nowvane.toml loop --corner tt --at temp=27`, `... model --corner tt
  --samples 0` and `... model --corner ss --samples 0` with every change but the TC chains, side by
  side with each other and the held-out loop point, then `... model --corner ss --samples 0` and
  `... model --corner ff --samples 0` with the chains, beside each other and the held-out point,
  2026-12-24, against the same points of the CI of e57e175:

  | Figure | tt loop 27 °C before | after | tt model before | after | ss model before | after, no chains | after | ff model before | after |
  |---|---|---|---|---|---|---|---|---|---|
  | codes (band, R_N, C_S, R_P) | 1, 140, 50, 16 | 1, 140, 50, 16 | 1, 140, 50, 19 | 1, 140, 50, 18 | 0, 114, 22, 14 | 0, 114, 22, 14 | 0, 114, 22, 14 | 2, 181, 87, 12 | 2, 181, 87, 13 |
  | loop frequency (MHz); model error | 63.993; 3.30% | 63.993; 5.29% | | | | | | | |
  | TC (ppm/°C); its resolution (ppm) | | | 24.212; 125 | 24.137; 112 | 27.948; 114 | 27.641; 161 | 27.682; 173 | 41.108; 241 | 40.208; 207 |
  | supply (%/V); its resolution | | | 0.2616; 0.0127 | 0.2544; 0.0183 | 0.5495; 0.0191 | 0.5473; 0.0166 | 0.5473; 0.0166 | 0.2853; 0.0172 | 0.2820; 0.0033 |
  | bandwidth (kHz); phase margin (°) | | | 221.3; 69.4 | 245.4; 67.9 | 173.1; 72.7 | 206.2; 70.0 | 206.2; 70.0 | 307.7; 63.9 | 326.5; 62.7 |
  | core-minutes | 19.2 | 17.6 | 20.8 | 18.9 | 34.5 | 27.2 | 20.1 | 24.4 | 22.3 |

  The eight balance figures of the fit at tt agree within 1.0 kHz (16 ppm). The loop's window
  figures are unchanged to their printed digit. The TC moves within its printed resolution (0.9
  ppm/°C at ff is 150 ppm over the range, against 207 to 241), and so does the supply figure. The
  bandwidth, the phase margin, K_I, the jitter's high-pass and the model's step error move with
  D23's G_m, 8% above the in-situ fit at tt and 13% at ss, and the tt and ff model points' R_P
  codes with them: calibration runs the fitted loop, whose R_P step of 0.04% is within its count's
  resolution.
- Not adopted: method=gear in the balance deck (65 s against 48 s on one hot run) and in the closed
  loop (slower than the trapezoidal rule); chgtol 1e-15 in the closed loop, 10 times the deck's,
  which took 24% off the ff 125 °C loop's CPU but moved its frequency by 200 ppm and its spur by
  3.4 dB (the CI's decks of e57e175 rerun by hand, 2026-12-24).
- Still over the budget (fifth attempt): about 4 s of CPU an FVC period in every balance run, and
  7 to 8 core-minutes of closed loop a loop point, whose frequency still moves 0.1 to 0.2% between
  windows at 2 and 3 us, so its window cannot start earlier. The closed loop and the fit's eight
  runs a point now take most of the CPU.

## F112. The stop bench ran its ring from power-on sixteen times
- What: the stop bench took 17.1 core-minutes in the CI of e57e175, 5.6 of them at tt, for sixteen
  runs of benches/outbuf_stop.sp a corner that are the same up to the earliest fall of EN_OUT at
  500 ns, more than half of each run.
- Fix: benches/outbuf_stop_start.sp runs the ring and the output buffer from power-on to 430 ns once,
  and each of the sixteen runs takes up every node's value there as an initial condition, with the
  enables' edges moved by the same 430 ns. That leaves 40 ns and a period before the earliest fall
  for the reference pulse that the deck measures. With t0 = 0 the deck still runs from power-on by
  itself.
- Run: `signoff sim signoff/nowvane.toml stop --corner tt`, 2026-12-24, beside the make cases run,
  against the CI of e57e175: last pulse 100.00%, first pulse 100.02 to 100.05%, the stopped ring at
  2.926 uV at most, the same to the printed digit (one run 100.004% against 100.013%), in 2.92
  core-minutes against 5.58.

## F113. The ring's bands straddled 64 MHz by 5.6% at ss and 1.8% at ff (D13)
- What: calibration counts each band at VPRE = VDD/2 and 27 °C and keeps the slowest band that
  reaches 64 MHz. On the schematic at the review, band 0 at ss (1.14 V, wcs) reached only 67.6 MHz
  and band 3 at ff (1.26 V, bcs) 62.9 MHz, and the drawn ring was still to lose speed to its wiring.
- Cause: two band bits in binary steps spanned 1 : 2.75 of frequency at tt, while process, supply
  and passives move a band by 0.62 to 1.59 of its tt frequency at VPRE. Covering both ends with 10%
  to spare needs a span of about 3.1.
- Fix: the node MIMs go from 10 to 8.7 µm, BAND0's pair from 14.6 to 13.4 µm and BAND1's four from
  15.5 to 15.1 µm, and a third set of four 10.8 µm MIMs on n1, n2, n4 and n5 is switched by
  BZ = BAND0 and BAND1, so that code 3 is a step as large as the others. The band code, its search
  and the model are unchanged. The ring is drawn (layout/ring.py), and its estimated wire loads
  left the schematic.
- Run: `signoff sim signoff/ring.toml ring --corner tt,ss,ff` on the extracted ring, 2026-12-24:

  | Corner | Band 0 to 3 at VPRE (MHz) | ring_cover | Band kept | V_CNTRL at 64 MHz | K_vco at 64 MHz, magnitude | Ring current |
  |---|---|---|---|---|---|---|
  | tt | 116.5, 78.9, 52.4, 35.3 | 44.9% | 1 | 0.659 V | 257 MHz/V | 65.7 µA |
  | ss | 72.8, 48.2, 31.6, 21.0 | 13.7% | 0 | 0.598 V | 318 MHz/V | 49.2 µA |
  | ff | 175.8, 122.1, 82.4, 56.2 | 12.2% | 2 | 0.720 V | 210 MHz/V | 87.2 µA |

  The extraction runs at 0.90 of the schematic without wire loads at all three corners (tt band 0
  129.7 MHz, `--schematic`), far less slow-down than a bare ring shows, because the MIMs dominate
  each node. With 8.9 µm node MIMs the extraction gave 10.9% at ss and 12.8% at ff, too little
  margin at ss, so the node MIMs went to 8.7 µm.

## F114. |K_vco| at lock is above R1's window at ss and tt (first attempt)
- What: architecture section 2 keeps |K_vco| at lock within 160 to 250 MHz/V. The extracted ring
  gives 318 MHz/V at ss and 257 at tt (210 at ff); the ring before F113 gave 293 at ss on its
  schematic with estimated wire loads.
- Cause: K_vco/F is about 1/(I·R_S + n·V_T) for the degenerated pass PMOS. Band 0 at ss locks at the
  lowest current (49 µA), where R_S's drop is smallest.
- Attempt 1: R_S from 26 to 36 µm long (2.0 to 2.8 kΩ) on the schematic without wire loads
  (`signoff sim signoff/ring.toml ring --corner tt,ss,ff --schematic`, 2026-12-24) lowered K_vco by
  21% (tt 276 to 217, ss 353 to 280, ff 221 to 172 MHz/V), but slowed every band at VPRE by 18%, so
  band 0 at ss fell to 66.8 MHz (cover 4.5%). Lighter node MIMs to restore it lower the lock current
  and raise K_vco again, and the ss-to-ff ratio stays at 1.6 against the window's 1.56. Not adopted.
- Standing: the loop's rows judge the bandwidth and phase margin that K_vco sets, on the extracted
  ring at every corner. In a sign-off run of the working tree (2026-12-24) the fitted model gave 202
  to 358 kHz over the corners and mismatch samples (K_I 0.274 at tt and 0.332 at ff against the
  architecture's centre of 0.19), with 10% left below the 400 kHz limit at ff. A larger C_F would
  centre it, and was left for the next change of the loop with every row run again. The window stays
  open in signoff/pending (ring_kvco_window).
- Attempt 2: the pass PMOS XMP twice as wide (540 µm, ng 60), to lower its V_SG and leave more of
  VDD − V_CNTRL across R_S. On the schematic without wire loads (`signoff sim signoff/ring.toml ring
  --corner tt,ss,ff --schematic -j 3` on a copy of the tree, 2026-12-24) it did the opposite: K_vco
  rose to 289.6, 370.1 and 231.6 MHz/V at tt, ss and ff (276, 353 and 221 before), and every band at
  VPRE ran faster, so band 3 at ff read 62.9 MHz (cover 1.6%). The lock current is set by the
  frequency, not by the device: 59 µA at tt in both, so I·R_S at lock did not move, and the wider
  device sits nearer weak inversion, where its g_m per µA is higher. Not adopted.
- What this leaves: at a given lock current, K_vco/F falls only with a larger I·R_S, and the bands
  at VPRE then slow with it (attempt 1). Within one band the lock current runs over the band step of
  about 1.5, and the window's ratio is 1.56, so with four bands the window holds only where every
  corner locks at the same place in its band. The remaining route is finer bands (a third band bit,
  eight bands at about 1.22 a step), which changes the RTL's band search, the model and the ring's
  layout; it was not started in this stop.

## F115. The jitter estimate left out the loop's own sources (D18)
- What: the model bench's jitter covered the ring's own noise alone, with V_CNTRL from an ideal
  source, and the datasheet left out the FVC, the OTA and the V-I converter because they act below
  the loop's bandwidth. That is where the loop passes their noise whole.
- Cause: the estimate was built for the ring, and the loop's own sources were never simulated.
- Fix: benches/inband_noise.sp runs `.noise` of the OTA and the V-I converter at the lock's codes,
  V_CNTRL and OTA balance, with I_FVC through the FVC's response (average, sharing pole, hold) built
  from delay lines. C_S's kT/C comes from C_S and the capacitance on V_H (benches/fvc_hold.sp).
  Every source, the ring's too, reaches the output through the fitted sampled loop
  (measure.jitter.sampled_loop), and jitter_ps is their root sum of squares.
- Dropped on the way: the first try's first-order low-pass at the bandwidth, which passes about
  twice the sampled loop's gain from 0.5 to 2 MHz where the converter's noise peaks, with I_FVC's
  period average taken as a real gain against SENSE. Standalone at tt (band 1, V_CNTRL 0.632 V,
  K_I 0.22, schematic FVC core) it gave 8.87 ps against 7.98 ps of the method kept. Combining
  I_FVC's and SENSE's separate `.noise` runs under the FVC's complex response needs the cross
  spectrum's sign, which `.noise` does not give, so the response went into the deck.
- Run: `signoff sim signoff/nowvane.toml model --corner tt --samples 0 -j 1`, 2026-12-24, with the
  ring of D13: 9.75 ps against 5.20 ps of the ring alone (V-I converter 7.87, OTA 2.02, kT/C 1.39),
  L(100 kHz) -72.6 dBc/Hz against -93.4, in 11.4 minutes and 18.6 core-minutes.

## F116. The closed loop at ss −40 °C stopped on a timestep too small with the ring extracted
- What: with the ring's extraction in the loop deck, the ss −40 °C loop point's closed loop stopped at
  1.41 µs on a timestep too small at the V-I converter's amplifier tail (xdut.xvi.s6), in a
  sign-off run of the working tree on 2026-12-24 (band 0, R_N 113, C_S 22, R_P 18). The eight other
  points ran through.
- Cause: the same stiff step at a clock edge as F103 and F104, now at another point of time, because
  the extracted ring moves every edge. The damping of xmu 0.45 does not remove it at every point.
- Fix: a closed loop that stops on a timestep too small runs once more from the same initial
  conditions at xmu 0.40, and the bench prints loop_xmu for the run that it measured. Any other
  failure, or a second stop, still fails the point.
- Run: `signoff sim signoff/nowvane.toml loop --corner ss --at temp=-40 --samples 0`, 2026-12-24:
  the first run stopped at the same 1.41 µs and the second measured 63.668 MHz, in 21.2
  core-minutes (against 13.7 for the stopped point).

## F117. CLK_OUT dropped one pulse at tt −40 °C with EN_OUT held high
- What: in the CI run of d488d97 (2026-12-24) the tt −40 °C loop point read model_match 128.19%,
  against 20%, because one FVC period after the C_S step counted 58.28 MHz where its neighbours read
  62.5 and 61.4. The divider counted 16 ring cycles in that period and CLK_OUT 15: CLK_OUT stayed low
  for 32.3 ns at 5.184 µs while RO ran on at 16.2 ns a period. The other eight loop points, the
  gate bench and the stop bench showed no such pulse. The same point failed the same way in an
  earlier sign-off run of the working tree, where an error at ss −40 °C (F116) hid it.
- Seen: the point's closed loop rerun by hand from its own deck (`ngspice -b` on a copy of
  03_loop.sp that also writes outbuf's nodes, 2026-12-24) shows, with EN high throughout, the first
  flop's output q1 falling from VDD to 0 at RO's rise at 5.1847 µs, where the first flop's slave
  should be closing on a held 1. The second flop takes q1 at RO's next fall, s2 rises and ENO falls,
  so the gate shuts for one pulse. At the next rise q1 returns to VDD and the gate opens again one
  cycle later.
- Cause, as far as it was run: most likely the solver, not the circuit. The same rerun writing the
  first flop's master (m1, m1b) and slave (s1) shows m1, the master held at VDD by its own feedback
  while RO is low, falling to 0.34 V in a single time step of 256 ps (5.18414 to 5.18440 µs), while
  ck had risen only to 0.27 V. The steps across RO's rise were 250 to 290 ps against outbuf's
  internal edges of about 30 ps, and no mechanism of a held master explains that step. The same deck
  at xmu 0.40 keeps every pulse (16.19 ns at most between CLK_OUT's rises), two runs at once on
  2026-12-24 (/work/runs/probe_0.45 and probe_0.40, 5.25 µs each).
- Confirmed: the same deck at xmu 0.45 with its largest step bounded at 0.1 ns in place of 0.3 ns
  keeps every pulse (16.19 ns at most between CLK_OUT's rises, 270 rises after 1 µs as RO's 270),
  in 457 s of analysis against 411 s, because it rejected 8,988 time points where the 0.3 ns run
  rejected 14,618. The same deck at 0.3 ns with trtol 1 in place of 7 took 920 s. Both ran at once
  beside nothing else on 2026-12-24 (/work/runs/f117, each `ngspice -b` on a copy of 03_loop.sp).
  So the cause is the step: at 0.3 ns (52 steps a cycle) the trapezoidal rule stepped over the flop's
  30 ps edges, and a held latch was solved into its other state. The gate and stop benches, which
  judge the same buffer, already step at 0.05 to 0.1 ns.
- Fix: the closed loop's largest step is 0.1 ns (scripts/loop_run.py, LOOP_TMAX, 156 steps a cycle);
  the clock path's short start (benches/loop_ring.sp), which gives only the initial state, keeps
  0.3 ns. xmu stays 0.45, with the retry at 0.40 of F116.
- Run: `signoff sim signoff/nowvane.toml loop --corner tt -j 3` on the working tree, 2026-12-24, its
  three points at once with one ring bench of three points beside it. Before (CI of d488d97, 0.3 ns)
  and after (0.1 ns), at -40, 27 and 125 °C: model_match 128.19 / 5.98 / 6.75% to 5.92 / 5.46 / 7.15%;
  freq_mhz 63.774 / 63.984 / 63.744 to 63.786 / 63.994 / 63.737 (at most 0.019% apart); V_CNTRL within
  0.11 mV; power within 0.24 µW; duty within 0.13 points; settle drift 0.0273 / 0.0421 / 0.0235 to
  0.0275 / 0.0343 / 0.0277%; the 4 MHz spur -70.2 / -65.4 / -60.0 to -64.1 / -64.2 / -56.3 dBc, a
  figure that far below its -35 dBc limit reads the solver's step as much as the circuit. The closed
  loop took 8.0 to 8.5 minutes a point (8.0 to 9.1 in CI with nine points at once).
- Run: CI of 6c25c60 (`bash .ci/run` on a clean clone, empty HOME, alone on 8 cores, 2026-12-24),
  SIGNOFF PASS. The tt points gave the figures above again. Against the CI of d488d97 at ss and ff,
  -40, 27 and 125 °C: model_match 10.3 / 7.4 / 8.7% to 10.6 / 7.7 / 8.3% at ss and 3.3 / 4.7 / 5.2%
  to 3.1 / 4.8 / 5.1% at ff; freq_mhz 63.668 / 64.035 / 63.798 to 63.677 / 64.039 / 63.807 at ss and
  63.713 / 63.988 / 63.565 to 63.719 / 63.981 / 63.568 at ff (at most 0.014% apart); every point's
  codes the same. The ss −40 °C point, which stopped on a timestep too small at 0.3 ns (F116), ran
  through at xmu 0.45, and no point needed the retry. The loop bench took 162.3 core-minutes against
  172.6.

## F118. The droop bench's HOLD at 5 µs in place of 8 µs moved its held frequency (CPU attempt)
- What: a cut of the droop bench's CPU (issue 27, row ci_minutes) that starts the standby earlier.
  The bench runs the ring from its start for DROOP_THOLD before HOLD rises, and the extracted ring
  doubled the bench (F113).
- Run: `signoff sim signoff/nowvane.toml droop --corner tt` on two copies of the tree at 900b2d1,
  DROOP_THOLD 8 µs and 5 µs, both at once with nothing else running, 2026-12-24. At 5 µs the
  frequency at HOLD's rise read 63.697 and 64.084 MHz against 63.520 and 63.906 (both signs,
  +0.28%), and the wake's lock shift −0.31% and −0.29% against −0.004% and −0.012%: the stand-in
  loop has not settled from the ring's start by 5 µs. The rows moved little (wake_first_count 0.478
  against 0.491 counts, wake_droop 14.42 against 14.29 mV), but the held state is not the one the
  bench means to hold. The point took 21.7 core-minutes against 22.9, so the 3 µs of running ring
  cost only 5% of it.
- Not adopted. Most of the point's CPU is elsewhere than the ring's settled run before HOLD.
- Where it goes, from one `ngspice -b` each of that tt point's decks with `rusage all` and
  /usr/bin/time, alone beside nothing else, 2026-12-24: a tuning deck (01_ring_b0_27C.sp) 11.6 s,
  so the six take about 1.2 minutes; one wake run (the positive offset's) 674 s, with 167,245
  accepted and 86,908 rejected time points, 92% of it in the devices' load. The two wake runs are
  the bench, and a third of their solver's steps are thrown away, which is where the next cut is
  to be looked for.

## F119. K_I above the architecture's 0.30 at ff with |K_vco| over its window (ring_kvco_window, attempt 3)
- What: with |K_vco| at lock at 257 MHz/V at tt and 318 at ss on the extracted ring (F114), the
  fitted model gave K_I 0.222 to 0.338 over the fifteen model points of the CI run of 6c25c60, and
  0.229 to 0.332 over its loop points. Architecture section 2 centres K_I at 0.19 within ×/÷1.55,
  0.12 to 0.30, so ff and its samples ran up to 13% over the top.
- Cause: the window on |K_vco| is the architecture's means of holding K_I, and attempts 1 and 2 of
  F114 showed it out of reach with four bands. C_F was still sized for |K_vco| about 230 MHz/V.
- Attempt 3: C_F from two 45 by 45 µm MIMs to two of 49.5 by 49.5 µm (spice/ota.spice), 6.12 to
  7.39 pF as the OTA bench reads it at tt. K_I falls by 16%, so the points of the CI run of 6c25c60
  scale to 0.187 to 0.284. Runs on a copy of the tree with the change, 2026-12-24, in four
  streams at once beside a logic helper's simulations:
  - `signoff sim signoff/nowvane.toml ota --corner tt,ss,ff`: c_f_pf 7.392, 8.121 and 6.659,
    G_m/C_F 0.417, 0.319 and 0.549 /µs.
  - `signoff sim signoff/nowvane.toml model --corner ff --samples 0`: K_I 0.2792 against 0.3317,
    bandwidth 288.4 against 352.3 kHz, phase margin 65.3 against 61.3°, the same codes (band 2, R_N
    180, C_S 87, R_P 14), TC 40.249 against 40.245 ppm/°C, jitter 6.96 against 7.70 ps, ramp drift
    0.4746% as before.
  - `signoff sim signoff/nowvane.toml loop --corner ff --at temp=-40`: K_I 0.2793 against 0.3315,
    63.670 against 63.719 MHz (R_P 13 against 12 after the anchor), model_match 3.47 against 3.12%,
    settle drift 0.016 against 0.012%, spur −70.9 against −63.9 dBc, the closed loop's 73,867
    accepted time points against 73,873.
  - `signoff sim signoff/nowvane.toml loop --corner ss --at temp=125`: K_I 0.1924 against 0.2292,
    63.787 against 63.807 MHz with the same codes (two anchors that cycled, the search ending on
    band 0, R_N 113, C_S 22, R_P 18, and the loop running on the kept anchor's codes, which the CI
    run of 83075d8 printed as R_N 114, R_P 17), model_match 7.44 against 8.32%, settle drift 0.0296 against 0.0288%.
  - `signoff sim signoff/nowvane.toml droop --corner ss`: wake_droop 4.60 against 5.30 mV,
    wake_first_count 0.428 against 0.429 counts.
- Adopted. K_I now lies inside 0.12 to 0.30, but |K_vco| itself is unchanged and still above 160 to
  250 MHz/V, so ring_kvco_window stays in signoff/pending with its figures. Finer bands (a third
  band bit) remain the route to the window itself.

## F120. The SV model's calibration at ss ended one R_N code from the Python model's
- What: tests/sv/run.py replays the production calibration on the SystemVerilog model of the IP
  (rtl/model/) and on the cocotb bench around the Python model, with the same RTL and the same
  parameter set. At ss both simulators end on band 0, R_N 113, C_S 22, R_P 16, and the Python model
  on R_N 114, R_P 14, with the mean CLK_OUT period 0.0175% apart and the same flags. The other 52
  comparisons at tt, ss and ff agree (`build/venv/bin/python tests/sv/run.py`, 2026-12-24, on the
  parameter sets that `make cases` wrote with C_F at 7.39 pF). On the parameter sets before that
  change the ss codes agreed (0, 113, 22, 16 on both sides).
- Cause: the cocotb harness's CLK_DIV, not the SV model. The harness set CLK_DIV's half period
  from the model's last FVC step once every 6.1 µs and let its phase run free, so a window read the
  model's periods one count high or low at random. The SV model raises CLK_DIV at the start of every
  step, so a window reads exactly the steps that start inside it. We logged every count on both
  sides in the ss calibration of `tests/sv/run.py --corners ss --cases calibration` on dddb7a9,
  2026-12-24 (the testbench's `+state_log=FILE` and a copy of tests/sv/reference.py that printed
  the counts and the model's steps). In all 40 windows the SV count was the number of the SV model's
  steps starting inside the window, and up to the end of the TC trim the two models held the same
  periods a window within 0.003. The harness read 10 of the 40 off the Python model's own steps,
  nine by one count and one by three. The one that decided the trim was R_N 109 at 0 °C, where the
  harness read 24,474 and the Python model's trajectory holds 24,473.16 periods. With 24,461 at
  85 °C the slopes at R_N 109 and 146 read −13 and +87 on the harness and −12 and +87 on the SV
  model, and the interpolated zero moved from R_N 113.48 to 113.81, across the half code. The TC slope is thus not flat, but this zero lies near a half code at ss. The
  logic bench on the same commit, whose calibration case writes its commands at other times,
  already ended on R_N 113 and R_P 16 at ss with the old harness.
- Fix: the harness's CLK_DIV rises on the grid of the model's steps (tests/logic/harness.sv). Each
  model update gives it the start of the model's next step with the half period, and on a new grid
  the next toggle goes to the edge of its kind nearest half a period ahead, so that no runt pulse is
  made. In the same logged run on the fixed harness, 39 of the 40 harness counts were exact and the
  calibration ended on band 0, R_N 113, C_S 22, R_P 16 on both sides. The one left is a run-mode
  window across the script's step from 85 to 27 °C, which reads 1,522 against 1,525, because the
  harness holds the last period for up to 6.1 µs through the model's 3 µs transient. The
  calibration's windows follow three settling cycles and are not affected.
- Runs of the fix, commit 0b94938, 2026-12-24: `build/venv/bin/python tests/sv/run.py` agreed on
  all 60 comparisons with sv_failures 0 and sv_listed_misses 0 (4.22 minutes, 8.10 CPU minutes on
  2 threads), so the two listed misses are gone from tests/sv/listed_misses.txt. The logic bench
  (`scripts/logic_bench.py bench`) passed its 73 cases in 2.90 CPU minutes against 2.84 for
  dddb7a9 run beside it, and in 2.90 against 2.76 in a second such pair. Between model updates the
  harness toggles every half period as before, because placing every edge on the grid cost the
  logic bench 7 to 12% more CPU in two such pairs.
- The same harness runs the RTL calibration of every loop and model point of the sign-off. In the
  CI run of 7160647 (2026-12-25) the loop points ran on tt R_N 139, R_P 18, ss R_N 113, R_P 18 and
  ff R_P 12, against R_N 140, R_P 17, R_N 114, R_P 17 and R_P 13 in the CI run of 83075d8, and the ss
  points no longer made an anchor that cycled. Every row stayed met (SIGNOFF PASS, freq_fine_27c
  63.964 to 64.009 MHz).

## F121. The enable time of six reference cycles held only with the codes written well ahead of RUN
- What: the datasheet gave EN_OUT at most six reference cycles (183.1 µs) after the RUN write. The
  SystemVerilog model's cold start at tt (Verilator, `scripts/plots.py cold_start` and three more
  scripts on the same build, commit d84e0d6, 2026-12-24) raised EN_OUT 243.9 µs after a RUN written
  12 µs behind the code writes, 213.3 µs after one written 13.6 µs out of reset and 274.3 µs with
  both, against 182.9 µs for a RUN written alone.
- Cause: a CTRL write waits while an earlier register write is still crossing to clk_ref, and the
  clk_ref side leaves reset through its own synchroniser, each adding one or two reference cycles
  before the six steps of the sequence start.
- Fix: the datasheet's section "Modes and sequences" gives the condition and the figures, and says
  to write the codes at least two reference cycles ahead of RUN. The logic is unchanged, and the
  row enable_time, measured with the codes written earlier, was not affected.

## F122. Where a balance run's time goes, and a looser trtol (CPU attempt, not adopted)
- What: a CPU attempt on the balance runs, which every loop and model point makes by the dozen
  (issues of the CPU budget, pending row ci_minutes). One tt balance run of benches/fvc_balance.sp,
  run alone with `ngspice -b` and `rusage all` on the tree of 2026-12-24 (between f08e670 and
  e18d13a), took 42 to 47 s of CPU, 92% of it in the devices' load, with 7,332 accepted and 1,292
  rejected time points. 64% of the time points fall in the first 0.5 ns of each ring cycle, at the
  divider's ripple edges and fvc_phases' switching. Eight copies run at once took the same CPU each.
- Tried: trtol 60, 100 and 200 in place of 30. They took 3, 19 and 29% off the run, but moved the
  OTA's current by 0.07 nA (about 40 ppm of the balance) or V_H by 130 µV, more than the 20 ppm to
  which every balance run is held (D16).
- Not adopted. The time is in the edges that the balance itself is made of, so a cut must come from
  fewer runs or fewer periods a run rather than from a coarser step.

## F123. The shipped cold start missed the enable time by up to two thirds
- What: replayed as shipped, cold_start of integration/nowvane_sequences.py (BAND, RN, CS, RP and
  CTRL back to back on the host port) raised the loop to within 0.5% 245.6 to 272.5 µs after its
  RUN write long after reset, and 304.6 to 331.6 µs with its first write 2 µs after rst_n's rise,
  at eight clk_ref phases each, tt, ss and ff, against the specification's 200 µs. Row
  cold_start_enable of the logic bench, `signoff sim signoff/nowvane.toml logic --corner tt` on
  87216df, 2026-12-25: 331.6 µs. The project's case enable_time_from_write had passed because it
  wrote RUN alone, five reference cycles after the codes and long after reset, and F121 had only
  given a condition in the datasheet.
- Cause: the CTRL crossing carried the codes and the mode in one toggle-handshake bundle and loaded
  a new bundle only when no transfer was open. The BAND write opened a transfer, and RUN waited for
  its acknowledge, three reference cycles (two synchroniser flops and the loading flop), before
  crossing in three more. After reset the first transfer also waited for the clk_ref side to leave
  reset. One crossing and the sequence's steps take six reference cycles (183.1 µs), which left
  17 µs for all of that.
- Fix (rtl/cdc_bundle.sv, with TO_REF set for the CTRL crossing of nowvane_ctrl): the request's first
  synchroniser flop runs on the falling edge of clk_ref, with half a cycle to settle, and the rising
  edge that loads the bundle is its second, so a transfer lands within one and a half reference
  cycles and the next one a cycle after it. The source sends nothing while the clk_ref side is in
  reset, so writes made just after reset cross as one bundle. The status crossing and the sequencer
  are unchanged. The bench's timings that assumed three cycles a write follow the logic: wake_at,
  start_then, restart_cut_short, the short standby's keep window in register_sequences, the worst
  write phase (now just after a falling edge), and the short-standby cases, which write RUN once
  HOLD has risen, because a RUN written right after STANDBY now reaches the sequencer in STOP_OUT
  and returns it to run.
- Runs of the fix on baa21fb, 2026-12-25, each with the two others beside it: `signoff sim
  signoff/nowvane.toml logic --corner tt` passed its 76 cases, with row cold_start_enable 178.9 µs,
  RUN alone 137.0 to 137.2 µs, the cold start long after reset 138.8 to 165.6 µs and 2 µs after
  reset 152.0 to 178.9 µs over the phases, tt, ss and ff. The flow bench gave no violation and setup
  and hold slack of 9.12 and 0.25 ns slow, 10.70 and 0.08 ns fast. The sv_model bench agreed on all
  60 comparisons. The commands' windows moved against the model's FVC steps, and the ss calibration
  of the logic and SystemVerilog benches now ends on R_N 114 and R_P 14 instead of 113 and 16, with
  its R_P count 11 counts (0.035%) under 31,250.

## F124. The droop bench ran past its 15 minutes in CI
- What: in `bash .ci/run` on a clean clone of c16add3 (2026-12-25, alone on 8 cores), the droop
  bench's tt and ff points were stopped at the bench's limit of 15 minutes, so rows wake_recover
  and wake_first_count had no value there and the sign-off ended in SIGNOFF FAIL. The ss point took
  14.3 minutes and 25.1 CPU minutes, against 8.9 to 10.0 minutes and 17.7 CPU minutes a point in
  the CI of 7160647. Every other row was met and the four faults were caught.
- Cause: the machine. The stop and gate benches, whose decks did not change, took 40 to 50% more
  CPU a point than in the CI of 7160647 (stop 6.6 to 7.3 CPU minutes against 4.6, gate 5.3 to 6.8
  against 4.1), and the whole run took 97 minutes and 666 core-minutes against 75 and 560. The
  droop points started 72 minutes into the run, beside the last model points.
- Fix: the droop bench's limit is 25 minutes (signoff/nowvane.toml). Its decks and rows are as
  they were.
- Run of the fix: `bash .ci/run` on a clean clone of 8b0febf, alone on the same 8 cores
  (2026-12-25, 14:29 on): SIGNOFF PASS, every one of the 43 items met, the droop points 14.8 to 16.0
  minutes with the same figures as the CI of 7160647. The run took 120 minutes and 899
  core-minutes, because the machine ran the loop and model points with 1.2 to 1.6 times the CPU of
  the run of c16add3 (loop tt 27 °C: 35.1 CPU minutes against 22.5), while the stop and gate benches
  read as there.

## F125. The CI of 0366a9d's submission passed CI's 120 minutes
- What: the submission of 0366a9d (issue 36) did not land: its CI did not finish within 7,200 s.
  The CI of 8b0febf, with the same benches, had taken 120 minutes and 899 core-minutes alone on
  8 cores the same afternoon (F124).
- Cause: the sign-off's CPU, the host's speed, and oversubscription on top of both. The sign-off
  runs eight points at once, and each point runs up to three decks of its own (three balance
  workers, the R_P table beside the first balance run, three jitter workers), 15 to 25 ngspice
  runs on 8 cores. One balance run of the tt model point (01_bal_rn140_cs50_rp19_27C.sp from the
  run folder of the CI of 8b0febf, `ngspice -b` under /usr/bin/time, 2026-12-25) took 42.0 s of CPU
  alone at 18:50, 43.9 to 50.4 s a copy with 8 copies at once, and 57.1 s a copy on average with 24
  copies at once. The same deck alone on the idle machine took 75.1 s at 20:47 and 61.0 s at
  20:49: the host runs the same work at speeds up to 1.8 times apart within hours, which no run
  here can change.
- Fix, two parts:
  - d060589 (scripts/spice_run.py): every deck of the project's benches holds one of as many lock
    files in build/spice_slots as the process may use cores while its ngspice runs, so the machine
    runs at most one bench deck a core. The locks decide only when a run starts; they hold no
    result, and the kernel frees the lock of a process that dies. A point's own workers still run
    in parallel where cores are free. bench.py prints spice_wait_minutes, the time its runs waited.
    The decks that signoff runs itself (vi_start, fvc and the two blocks' own checks) take no slot.
  - 3ad35a4 (signoff/nowvane.toml): signoff queues the command benches in the order of their
    first row. The droop bench's rows, then the stop, gate and sv_model rows, now lead the
    project's rows, so that the droop points, the longest after the loop and model points, start
    as the last model points run. In the CI of d060589 they started 66 to 69 minutes into the
    specification's 82 and ran 11 to 14 minutes with little beside them.
- Runs: `bash .ci/run` on clean clones, empty HOME, shared/ beside them, alone on 8 cores,
  2026-12-25. Both exited 0 with SIGNOFF PASS (43 of 43 items, 4 of 4 faults) and fvc_core and
  ring SIGNOFF PASS, and every figure equal to the CI of 8b0febf's:
  - d060589, 19:00 to 20:31: 90 minutes (the specification's rows 82, the faults 7.4) and 655
    core-minutes (bash's `times` and /proc/stat agree). Loop points 23.6 to 26.6 CPU minutes,
    model points 11.8 to 26.3, against 33.6 to 40.4 and 17.8 to 33.9 in the CI of 8b0febf.
  - 3ad35a4, 20:50 to 22:29, the slow hours of the deck above: 98 minutes (rows 93, faults 5.3)
    and 751 core-minutes. Loop points 27.0 to 39.0 CPU minutes and model points 11.6 to 29.0; the
    droop points started 76 to 77 minutes in and ended by 92, with the stop and gate points.
- How much of the fall from 8b0febf's 899 core-minutes is the slots and how much the host is not
  separated: the flow, sv_model and logic benches, which run no bench deck, also took 0.68 to 0.74
  times their CPU of that run in the CI of d060589. The 380 core-minutes and 50 minutes of
  architecture section 4 are not met (pending row ci_minutes, its eighth attempt). On a host as
  slow as the one of 8b0febf's run for the whole CI, the run may again come near 120 minutes.
- Looked at, not adopted: each model point's trim-temperature run and first supply end take 16
  periods, every other balance run 10 or 12. A scratch script (not kept) replayed those 30 runs'
  waveforms from the CI of d060589 truncated to fewer periods, with G_m taken as 3.0 uS for all:
  of the 28 that passed the 20 ppm test at 16 periods, 22 passed at 12, within 6.7 ppm of their
  16-period figure, and 15 at 10, within 10.3 ppm. The 30 runs took 34 core-minutes of that CI, so
  12 periods would save about 7, a hundredth of the CI.
