Design review: cases of the second review of the plan
======================================================

A second review read the plan and the specification and raised four cases; nothing was simulated in
it. Each case below was checked with the shortest run that shows it, on the cells as they stand
(2026-12-20). Those that held for the plan are entered here; the project's review table of R1 to R9
is docs/review.md, and each design failure's note is in docs/failures.md.

Case 1: V_CNTRL leaks away in a long standby
---------------------------------------------

*Held, and worse than the case assumed.* In standby (HOLD high, EN_AMP and EN_VI low, so VREF =
VPRE = 0 V) the 7 pF of C_F cannot keep V_CNTRL: benches/ota_standby.sp shows it falling at about
250 mV/ms at 125 C (tt and ss), 28 mV/ms at tt 27 C and 0.4 mV/ms at −40 C, towards VSS (the PRESET
switch and the OTA's idle output leak to 0 V). At 125 C a 1% frequency error builds in about 13 us, a
fraction of one 32.768 kHz reference cycle. No switch holds 7 pF that long at that temperature, so the
cure is the sequencer's.

Rule for the sequencer (not built yet; listed in signoff/pending as ``case_standby_wake``): leave
standby through the PRESET sequence (EN_VI; then EN_AMP with PRESET; then EN_RING with PRESET
released) unless the standby lasted less than one reference cycle, counted in reference cycles; and
count a wake-up whose first window returns no CLK_DIV count as outside ±30%, which restarts as off to
run, so that a ring that never starts can't end in err_div alone.

Case 2: amplifier offsets against the 1%/V supply limit
--------------------------------------------------------

*Held, by analysis.* F = N/(R_REF·C_S)·(1 + (V_os,VI − V_os,OTA)/V_REF) to first order, and V_REF =
VDD/2, so a fixed offset becomes a supply sensitivity of about ΔV_os/(V_REF·VDD): 0.7 %/V for 5 mV.
The OTA's fixed-seed mismatch run gives sigma(V_os) = 1.37 mV at tt (200 samples); the V-I
amplifier's input pair is sized for about 1.5 mV. Together about 2 mV sigma, 6 mV at 3 sigma: 0.8 %/V
from offsets alone, on top of the FVC's own +0.44 %/V (docs/failures.md F10). The limit can fail in
the tails while the supply_sens row, run without mismatch, passes.

Kept as a row of the project's configuration: ``supply_sens_mismatch`` (model.supply_pct_per_v at
most 1 %/V in each of the six fixed-seed mismatch samples), pending with the model bench that prints
it. The design's options, not yet taken: larger input pairs in both amplifiers, or a combined offset
budget at 3 sigma that the FVC's own term leaves room for.

Case 3: a runt pulse on CLK_OUT when the ring stops
----------------------------------------------------

*Held, and fixed.* Ring and output buffer share EN_RING; benches/outbuf_stop.sp with EN_RING falling
at eight phases across a period left last pulses of 1.37, 3.32 and 5.28 ns against a whole 8.19 ns at
tt. The ring's enable is now latched so that the ring stops only after the RO pulse in progress, with
RO low, and outbuf passes its enable through a latch that follows EN only while its input is low. Over
16 phases the last pulse is at least 99.7% (tt), 99.8% (ss) and 99.9% (ff) of a whole one, and the
first pulse after a restart at the lock voltage at least 105%. Open and listed
(``case_restart_pulse``): at V_CNTRL = 0.3 V (130 MHz) the first pulse after a restart is 93% (tt)
and 83% (ff) of a whole one.

Case 4: the enable time from the CTRL write
--------------------------------------------

*Held, by analysis.* A write to CTRL on clk_bus crosses into the 32.768 kHz domain through two flip-
flops; at the worst phase EN_VI rises 91.6 us after the write, EN_RING at 152.6 us, and with the loop's
60 us budget the clock is ready at 213 us, over the 200 us limit, while a figure counted from EN_VI
would read about 121 us. The transistor loop settles from a 2% error in a few microseconds
(docs/failures.md and the loop bench), far inside 45 us, but the settling from the PRESET voltage,
where the band's error may reach 30%, is the model's to show.

Rule for the model bench (not built yet; listed as ``case_enable_from_write``): enable_time is
measured from the CTRL write at the worst clk_ref phase to within 0.5% of the final frequency, and the
loop's share of the budget is 45 us.
