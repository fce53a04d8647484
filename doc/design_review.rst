Design review
=============

This table records the faults that four reviews found in the plan, in the first transistor loop and
in the built IP, and what became of each. Findings R1 to R9 come from "Nowvane-Clock: design review
of the architecture", cases 1 to 4 from a second review of the plan, D1 to D6 from the section
"Review of the first loop on transistors" of the same document, D7 to D14 from its section
"Review of the built IP", D15 to D19 from its section "Review after the repairs", and D20 to D24
with the held-out points from its section "Review after the supply, R_P and gate work". Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it now.

CI is ``bash .ci/run``, which runs ``signoff run signoff/nowvane.toml`` whole. Its figures for the
commit that closes this table are in the Results section of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - R1
     - Loop bandwidth below 100 kHz at the slow corner (K_I 0.13 and a flat G_m bias)
     - high
     - K_I centred at 0.19, C_F about 7 pF with the pass gate, and G_m from a constant-gm tail bias
     - The model bench prints k_i, bw_khz and pm_deg at tt, ss and ff (rows loop_bw and loop_pm)
   * - R2
     - The held voltage is not what C_S carries away (PHS sampled VCAP)
     - high
     - PHS samples the C_S top plate, and the bank switches sit on the bottom plates
     - Bench fvc prints r2_vh_minus_ct_mv at every corner, and row supply_sens
   * - R3
     - PRE pushed I_FVC into VREF
     - high
     - PRE steers IIN to VSS and precharges VCAP and VH with no DC current
     - Row r3_vref_shift (bench fvc) holds VREF with PRE high and low within 1 mV at tt, ss and ff
   * - R4
     - The seven-step C_S search can end a whole step off
     - high
     - Codes c and c + 1 are counted over 32 reference cycles and the nearer is kept. err_range is
       set outside 1,953 ± 9
     - Logic bench case cs_code_edge at tt, ss and ff, and row freq_trim_27c with the RTL's codes
   * - R5
     - A missing clk_ref or CLK_DIV is never flagged
     - high
     - Register port and STATUS on clk_bus, a clk_bus watchdog on clk_ref, a CLK_DIV watchdog, and
       err_div
     - Logic bench cases ref_absent, ref_stops_in_calibration, ring_dead and div_stops
   * - R6
     - Standby to run restarts from pumped and stale nodes
     - high
     - EN_RING, EN_AMP and EN_VI fall together after HOLD. PRE holds VCAP and VH until the first
       count 15. A wake outside ±30% restarts as off to run
     - Logic bench cases standby_short, standby_long and wake_restart, and benches/fvc_restart.sp
   * - R7
     - A TC trim beyond its reach is never flagged
     - high
     - R_N codes 0 and 255 are measured first, and slopes of one sign set err_range
     - Logic bench case tc_beyond_reach
   * - R8
     - The sign-off run does not fit in 30 minutes
     - high
     - Closed loop from the model's lock voltage with a set error, few balance runs, and budgets in
       the architecture
     - Every bench prints its minutes, and the README gives the whole time of CI (see D5)
   * - R9
     - A degenerated OTA has no headroom and magnifies load mismatch
     - high
     - No degeneration. Pair and load are in weak inversion with about equal gm/I
     - The model bench prints G_m at 0, 27 and 85 C from the balance runs, and row tc_box_mismatch
   * - Case 1
     - V_CNTRL leaks away in a long standby (250 mV/ms at 125 C)
     - high
     - A standby of more than one reference cycle wakes through PRESET, because no switch holds C_F
       that long
     - Logic bench case standby_long at 125 C
   * - Case 2
     - Amplifier offsets against the 1 %/V supply limit
     - high
     - Each mismatch sample is held to the supply limit
     - Row supply_sens_mismatch, six fixed-seed samples of the model bench
   * - Case 3
     - A runt pulse on CLK_OUT when the ring stops
     - medium
     - Latched ring enable, a clock-gating latch in outbuf, and a drain-side supply switch with a
       bucket
     - Rows stop_last_pulse and stop_first_pulse (bench stop). The first pulse after a restart at
       V_CNTRL 0.3 V is still 83 to 93% and is listed as case_restart_pulse
   * - Case 4
     - The enable time counted from EN_VI hides the synchroniser and the sequence
     - high
     - The enable time is counted from the CTRL write at the worst clk_ref phase
     - Logic bench case enable_time_from_write, and row enable_time (t_enable_us of the model bench)
   * - D1
     - The band rule can put lock below the OTA's range of full gain
     - high
     - Calibration keeps the slowest band whose count at VPRE is at least 1,953
     - ``make d1`` ("Finding D1: lock one band either side of calibration's"), run on bacc640 with
       both blocks drawn. At tt and 125 C, one band slower than calibration's locks at 0.54 V with
       33.8 dB of OTA gain and K_I 0.123 at 1.14 V, which is the case the rule avoids. One band
       faster locks at 0.77 to 0.89 V with K_I 0.29 to 0.32. Calibration's own band is in the loop
       rows
   * - D2
     - The balance bench held V_CNTRL at VDD/2, not at the lock voltage
     - high
     - Every balance run holds V_CNTRL at the model's lock voltage for its temperature and supply
     - Rows tc_box and supply_sens from the corrected bench
   * - D3
     - The supply row fails at the slow corner before any offset
     - high
     - The sample gate stays closed until ct is still, the OTA's load moves its own balance to the
       lock voltage, and vi_conv has wider coarse switches (F43 in "Design failures")
     - Rows supply_sens and supply_sens_mismatch on the extracted core give 0.31, 0.82 and 0.34 %/V
       at tt, ss and ff, and 0.08 to 0.66 %/V over the six samples (``bash .ci/run`` on a clean clone
       of ac30663). Met
   * - D4
     - CLK_OUT runs through calibration and every enable
     - high
     - The enable of outbuf is the top-level port EN_OUT, raised a reference cycle after EN_RING
     - Logic bench case no_clk_out_before_en_out, and the stop bench drives EN_OUT
   * - D5
     - The sign-off run cannot reach 30 minutes and times out on a loaded machine
     - high
     - Codes from the RTL against a model fitted in the same run, and a 6 us closed loop that starts
       running. The block benches of each corner were once measured once and shared by its points
       (F64), which D7 ruled out. The remaining overrun is the closed loop and the balance runs
     - Each bench prints its minutes. The CI of dcc9928 took 55 minutes (loop points 15 to 18, model
       points 12 to 14). With reltol 1e-4 in the balance bench the CI of 7cec4be took over 100 (loop
       points 22 to 26, model points 22 to 35), so the limits of the benches went to 60 minutes. The landed 874a6b0 passed in 82 minutes. On the extracted core the CI of 4951652 passed
       in 79 (loop points 21 to 23 minutes, model points 7 to 8 at the corners and 21 to 29 for the
       samples). With no shared results, the CI of 8956046 took 41 minutes on a quiet machine (rows
       30, faults 11; loop points 9.5 to 15.5, model points 8.3 to 13.5). Open (F44 in "Design
       failures")
   * - D6
     - An unsettled balance run was taken as a balance frequency
     - high
     - Guards on SENSE, the OTA's current and the last step of V_H. An unsettled run is rerun from EN
       or for longer, else the bench fails
     - tests/test_model.py feeds the guard a recorded unsettled run, which must fail. Row vi_startup
       (bench vi_start) at tt, ss and ff, 1.14 V and −40 C, and the crossings ("Crossings")
   * - D7
     - The points of a corner shared their block results through a cache that outlived the run
     - high
     - No cache. Each loop and model point measures its own blocks in its own run folder. A balance
       run stops at once when the V-I converter is stalled, and runs at 0 and 85 C take their first
       clock from the same codes at 27 C (F78)
     - Every loop and model point of CI has its own blocks/ folder with its ring, OTA, standby, V-I
       and balance runs, and prints their minutes. In the CI of 8956046 (``bash .ci/run``, clean clone,
       2026-12-22) each of the nine loop points and nine model points ran 15 to 17 block runs of its
       own; a loop point's blocks, fit and calibration took 4.1 to 6.0 minutes, and the run left no
       cache file
   * - D8
     - The closed loop's settling was printed but never judged
     - medium
     - Row settle_drift, at most 0.1% at every loop point. The window moves on by 1 us at most twice
       while the drift is larger, and then the bench fails (F82)
     - In the same CI the drift was 0.010 to 0.065% at the nine loop points, none of which moved its
       window. The loop bench at ss and 27 C with its window moved to 1.5 us and no extension
       (``signoff sim`` on a copy of the configuration whose loop command adds ``--t-meas-us 1.5
       --extensions 0``, 2026-12-22) drifted +0.131% and failed the row. ``make d1`` prints the
       figure for its four loops
   * - D9
     - The wake that keeps V_CNTRL could not be reached from the register port
     - medium
     - The sequencer counts the standby from HOLD's rise until RUN arrives and keeps V_CNTRL within
       four reference cycles (D17). STATUS reads standby from a flop of its own in the sequencer,
       through its own synchroniser, and the sequence polls every 5 us (F81, F96). The datasheet's
       V-I start names the check that its bench makes
     - Logic bench cases standby_from_port (standby_and_back(0): PRESET low and HOLD high until
       EN_RING) and standby_bound (four cycles kept, five through PRESET) at tt, ss and ff, and
       register_sequences with standby_and_back of 0, 10, 50, 62 and 1000 us. ``make wake``: the loop at tt
       started 53.4 mV below its lock voltage came within 0.5% in 3.0 us, and its first monitor
       count is 0.055% off (the command of ``make wake`` on the work tree of e71c872 before its commit,
       2026-12-22)
   * - D10
     - The benches ran only at the three corners that they knew by name
     - high
     - Process, resistor and capacitor corners come from SIGNOFF_PROCESS and the header's sections,
       and the table of three names serves standalone runs only (F79)
     - tests/test_blocks.py reads an fs header with bcs resistors and wcs MIM and checks its first
       guess. The loop at fs, 60 C, 1.14 V with those passives is in "A corner the limits don't
       name" (doc/other_corners.md)
   * - D11
     - C_F was measured through the OTA's offset
     - medium
     - One instance integrates 5 mV either side of its own balance, and C_F comes from the
       difference of the two slopes and the two currents (F80)
     - In the same CI C_F in the loop (with the pass gate) was 6.717 pF at tt and 6.716 to 6.717 pF in
       the six samples; before, the samples read 4.46 to 7.09 pF
   * - D12
     - The TC trim runs at C_S 64, before the C_S search
     - to quantify
     - None needed. At ss the trimmed slope moves by −0.9 ppm/°C from the trim's C_S and V_CNTRL to
       the final ones, inside the 5 ppm/°C that would call for a coarse C_S step first. The OTA's
       offset alone gives −1.8 ppm/°C and the C_S code +1.0
     - ``scripts/tc_order.py`` (``make d12``) on the ss model point of the CI of 2ac692a (band 0,
       R_N 114, C_S 22), balance runs of 24 periods clocked within 0.01% of balance, 2026-12-22.
       Runs of the bench's usual 10 periods gave +5.2 ppm/°C, because SENSE still moved there. Every
       balance run is now held to the same 20 ppm (D16)
   * - D13
     - The ring's bands straddled 64 MHz at VPRE by only 5.6% at ss and 1.8% at ff on the
       schematic, before the drawn ring's wiring
     - medium
     - Lighter node MIMs, trimmed band sets and a third set switched by BAND0 and BAND1, so the four
       codes step evenly over 1 : 3.3 of frequency. The ring is drawn (layout/ring.py) and every
       loop and model row runs its extraction (F113). The magnitude of K_vco at lock stays above
       R1's window at ss and tt (F114, pending row ring_kvco_window). C_F is 20% larger, so K_I
       stays within 0.12 to 0.30 at every corner and sample (F119), 0.19 to 0.28 at the loop points
       of the CI runs of 83075d8, 7160647 and 8b0febf
     - Locked row ring_cover in signoff/ring.toml, bench ring on the extraction at tt, ss and ff, with
       DRC, LVS and the planted layout fault fault_layout_ring. The figures of the final CI run are
       in the README
   * - D14
     - The supply row failed under mismatch at ss and ff (1.31 and 1.27 %/V in samples of another
       draw), because each amplifier's offset costs 0.14 %/V a millivolt with VREF = VDD/2
     - high
     - The OTA takes the V-I converter's SENSE as its reference, so the amplifier's offset and finite
       gain divide out of F (F87, doc/supply.md). Each model point prints the terms: the OTA's, the
       rest, and what the V-I offset would have added against VREF. The samples' bandwidth at ss fell
       to 89.8 kHz because the cascode of IOTA's beta multiplier left M_B2 in triode at ss; with it
       mended the OTA's G_m follows R_B and the bandwidth is centred (F92)
     - Locked row supply_sens_samples (three fixed-seed samples at tt, ss and ff) and the project's
       rows loop_bw_samples and loop_pm_samples at ss and ff. The figures of the CI run of 0e1b9f3 are
       in doc/supply.md and the README
   * - D15
     - EN_OUT was asynchronous to the ring, so CLK_OUT could carry a runt pulse (79% at tt,
       V_CNTRL 0.3 V)
     - high
     - outbuf samples EN_OUT with two flops on the ring's falling edge, and the second flop's slave
       is the gating latch, held by clocked feedback instead of a keeper. A slow clear holds the
       gate shut after EN has been low a while (F99)
     - Bench gate and row gate_pulse: EN_OUT's rise and fall swept in 0.2 ps steps across ±10 ps of
       each sampling edge at tt, ss and ff, both V_CNTRL ends; the stop bench's rows. The figures of
       the final CI run are in the README
   * - D16
     - The supply figure was read more coarsely than its limit: two ten-period balance runs 0.12 V
       apart, each good to about 0.06%
     - high
     - Every balance run, TC and trim runs included, runs at reltol 1e-5 and must agree to 20 ppm with
       itself four periods earlier (F86). An unconverged run continues from its own last state (F91).
       The supply ends are clocked within 0.02% of their own balance. The supply figure prints its
       resolution and the bench fails above 0.05 %/V
     - tests/test_model.py rejects a recorded ss run at reltol 1e-4 whose estimate moved 124 ppm over
       its last four periods, and accepts a converged one. In the CI run of 0e1b9f3 the resolution was
       0.013 to 0.034 %/V at the points that gave a figure, and the trimmed R_N codes were 141 (tt),
       116 (ss) and 183 (ff)
   * - D17
     - The short wake floated V_CNTRL for eight reference cycles, on a droop measured without the
       ring
     - medium
     - The standby is counted from HOLD's rise (F96). With the ring's load the PRESET switch leaked
       C_F at 0.9 to 2.3 V/ms at 125 °C (F97); it is now two NMOS in series with their middle node
       pulled to VDD in standby (F102). The bound is four cycles, six floated, from the worst corner
     - benches/ring_standby.sp at 125 °C at tt, ss and ff and at 27 and −40 °C (doc/droop.md): the
       ring restarts at most 52.3 mV off the held V_CNTRL (ff, 125 °C). Bench droop and row
       wake_droop (at most 53 mV) run it at the bound in every sign-off at 125 °C at tt, ss and ff;
       the figures of the final CI run are in the README. Logic case standby_bound at the bound's
       edge, and register_sequences on either side of it, at tt, ss and ff
   * - D18
     - The jitter estimate left out the sources inside the loop's bandwidth, and the datasheet gave a
       wrong reason
     - medium
     - The OTA's and the V-I converter's noise from .noise at lock (benches/inband_noise.sp, with the
       FVC's response in the deck) and C_S's kT/C, each through the fitted sampled loop, join the
       ring's. The V-I converter's share is the largest (F115)
     - Bench model prints jitter_ps with every source and each source's share at tt, ss and ff (row
       jitter_period); doc/plots/phase_noise.png by source. The figures of the final CI run are in
       the README
   * - D19
     - The closed loop's operating point rested on gmin and source stepping, and failed at ss, 27 C,
       1.26 V with bcs passives
     - medium
     - Every node of the loop deck starts from its own state: the analog core's from a start from EN
       rising, the clock path's from a run of the ring, divider, phases and output buffer at the
       start voltage. The divider's dynamic nodes were the cause, and no cell needed a change (F90)
     - The loop bench fails when the closed loop's log shows gmin or source stepping. The held-out
       corner met every loop row (doc/other_corners.md), and so did the nine loop points of the CI
       run of 0e1b9f3
   * - D20
     - No circuit fault moved a row of the model, and the OTA's row could not see the bias chain:
       the OTA bench fed the OTA from an ideal PTAT source, so F92's slip passed it
     - high
     - The OTA bench runs on the V-I converter's IOTA and SENSE, started from EN (F107, F108). Bench
       gain measures the loop gain's blocks (G_m on the real bias, the ring's K_vco at its lock
       voltage, C_F, the FVC's decay a) and runs the model's bandwidth and phase margin from them.
       fault_circuit_model doubles the width of the V-I converter's IOTA mirror (F110), since F92's
       own slip stays inside the bandwidth window (ota_gm still catches it)
     - Rows gain_bw (100 to 400 kHz) and gain_pm (at least 45°) at tt, ss and ff, and
       fault_circuit_model caught by gain_bw at tt and ff (`signoff sim` on a patched copy,
       2026-12-24); the CI's figures are in the README
   * - D21
     - The short-wake bound rested on a bench that held HOLD through the wake with the OTA on VREF,
       at 0.2 mV of margin on a sum of large terms, and the model had no stop kick or restart step
     - medium-high
     - The droop bench releases HOLD with EN_RING as the sequencer does, puts the OTA's reference on
       VREF ± 1.8 mV, closes the loop through a stand-in for the FVC and counts the cycles lost after
       the wake. The bound stays at four cycles. wake_droop read 53.005 mV at ff and is now printed
       only (F106). The model carries the stop kick, the drift while stopped and the restart step
     - Rows wake_first_count (at most 9 counts) and wake_recover (at most 30.5 µs) at 125 °C at tt,
       ss and ff, both signs: at most 1.12 counts and 4.1 µs (doc/droop.md). tests/test_model.py
       wakes the model from the measured start within 0.5% in under 3 µs at tt, ss and ff
   * - D22
     - The sign-off's CPU more than doubled: 101 minutes and 768 core-minutes alone on 8 cores in
       the CI of 18ec603, 19 minutes from CI's hard limit
     - high
     - Every command bench prints bench_minutes and cpu_minutes, and scripts/cost.py tables them by
       bench. Hot balance runs take 12 periods under the same 20 ppm test, cold runs at R_N 16 start
       from EN at once, time steps of up to 8 ns, the supply ends start from the trim temperature's
       run, anchors cannot cycle, and the R_P table runs at steps of up to 100 ns (F105). Every bench
       deck holds one of the machine's core slots while it runs, and the droop bench is queued
       before the short benches (F125). The bench limits are back at 60 minutes. The 50-minute and 380 core-minute aim is not met (pending row
       ci_minutes)
     - The same tt loop and model points before and after, and the ss and ff loop points at 27 °C,
       in F105: the same codes and figures at tt and ss within their printed resolution, ff one R_N
       code apart. The CI of e57e175 took 75 minutes and 568 core-minutes alone on 8 cores, SIGNOFF
       PASS; the CI of 6c25c60, with both blocks drawn, 78 minutes and 575 core-minutes; the CI of
       83075d8, with the SystemVerilog model's bench, 72 minutes and 533 core-minutes; the CI of
       7160647, 75 minutes and 560 core-minutes, SIGNOFF PASS; the CI of 8b0febf, on a slower
       machine, 120 minutes and 899 core-minutes, SIGNOFF PASS. With one bench deck a core (F125):
       the CI of d060589, 90 minutes and 655 core-minutes, and the CI of 3ad35a4, 98 minutes and 751
       core-minutes, both SIGNOFF PASS; the latter's cost table by bench is in the README
   * - D23
     - The model's G_m is an in-situ fit that jumped by up to half between the temperatures of one
       point
     - medium
     - The model's G_m is the OTA bench's on the V-I converter's bias at −40, 27 and 125 °C. The
       balance runs' in-situ G_m cross-checks it within 0.6 to 1.5 times, from a pair of settled runs
       at two clocks where a run has one, else from the cold run's settling; the runs at 0 and 85 °C
       now start hot (F111)
     - Every loop and model point prints gm_in_situ_ratio and fails outside that window: 0.91 at tt
       and 0.88 at ss from the cold run's settling, 1.0003 at the held-out sf corner from a pair
       where its cold run read 0.47 (F111)
   * - D24
     - The model's step reached 19.94% against the row's 20% at sf, −40 °C, 1.26 V, bcs passives,
       whose anchors cycled between C_S 87 and 88
     - medium
     - Anchors cannot cycle (F105), and the model takes D23's G_m (F111)
     - `make heldout` adds the corner to a copy of the configuration (build/heldout.toml) and runs
       its loop point: model error 7.18% against the 10% of the test, one anchor (codes 2, 167, 88,
       14), 63.723 MHz, spur −69.4 dBc, 176.5 µW, duty 52.2%, drift 0.017%, in-situ G_m from a pair
       1.000 times the bench's (2026-12-24, beside two model points). The rows that the limits hold
       at 27 °C read this −40 °C loop there and are not judged by it
   * - Held out
     - Four loop points at corners the limits don't name and two mismatch samples of seed 67 at tt,
       ss and ff, on 18ec603
     - none
     - Every row was met at every point, so nothing needed a repair. The nearest to a limit was the
       model's step at sf, −40 °C (D24)
     - The review's runs. Of them, the sf point ran again under D24 and the others did not
   * - Cold start
     - Shipped cold start: RUN waited behind the code writes' crossing and the reset, up to 332 µs
     - high
     - The crossing into clk_ref takes requests on the falling edge and waits out the reset (F123)
     - Row cold_start_enable, 178.9 µs
