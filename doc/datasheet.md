# Nowvane-Clock datasheet

Nowvane is a crystal-less 64 MHz clock for the always-on domain of a battery SoC, in IHP SG13G2 1.2 V
CMOS. A frequency-locked loop holds a five-stage ring oscillator at F = N/(R_REF·C_S), with N = 16. A
switched-capacitor frequency-to-voltage converter (FVC) takes a charge C_S·V from its input current
every 16 ring cycles, and an OTA integrates the difference between the held sample and V_REF on C_F
to give the ring's control voltage. The input current is V_REF/R_REF from a self-biased V-I converter,
so V_REF divides out. R_REF is rppd in series with an 8-bit share of rhigh, whose temperature
coefficients cancel at one R_N code, and C_S is a 7-bit MIM bank. The FVC core (switches, C_S with its
bank, C_L and C_H) and the ring oscillator are drawn, and the loop's figures simulate their
extractions with the other cells' schematics and their estimated wire loads.

The control logic starts the analog blocks in order, runs the production calibration (ring band, a
two-temperature TC trim of R_N, a C_S search and an R_P fine trim at 27 °C), and watches the loop
against a 32.768 kHz reference. The host sees it as seven 16-bit registers.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | | 1.2 V ± 5% |
| CLK_OUT | output | VDD | 64 MHz clock, gated by EN_OUT through a two-flop synchroniser on the ring (whole pulses only) |
| clk_bus | input | logic | host port clock, 2 to 50 MHz |
| clk_ref | input | logic | 32.768 kHz reference, both edges used |
| rst_n | input | logic | asynchronous reset, released on each clock |
| addr[3:0], wdata[15:0], we | input | clk_bus | register write |
| rdata[15:0] | output | clk_bus | register read, combinational from addr |

The logic drives the analog core through EN_VI, EN_AMP, PRESET, HOLD, EN_RING, EN_OUT, BAND[1:0],
RNC[15:0] and RNF[15:0] (R_N = 16k + j, one-hot), CS[6:0] and RP[4:0], all from clk_ref flops. CLK_DIV, the
ring over 16, returns to the logic's counter.

## Registers

| Address | Register | Field | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CTRL | mode | [1:0] | 0 | 0 off, 1 standby, 2 run, 3 off |
| | | command | [4:2] | 0 | 1 band, 2 TC trim at the first temperature, 3 at the second, 4 C_S, 5 R_P; reads 0 |
| | | limit | [11:8] | 6 | err_ref after 2^(limit + 6) clk_bus cycles without a clk_ref edge |
| 0x1 | BAND | band | [1:0] | 1 | ring band, 0 the fastest |
| 0x2 | RN | code | [7:0] | 128 | R_N code (TC trim) |
| 0x3 | CS | code | [6:0] | 64 | C_S code (frequency trim) |
| 0x4 | STATUS | state | [2:0] | 0 | 0 off, 1 start-up, 2 run, 3 stopping, 4 standby (from the rise of HOLD), 5 calibration, 6 waking |
| | | settled | [3] | 0 | last 16-cycle count within 1,953 ± 9 |
| | | out_of_range | [4] | 0 | last count beyond 1,953 ± 58, or none |
| | | err_ref | [5] | 0 | no clk_ref edge within the CTRL limit |
| | | err_range | [6] | 0 | the last command could not reach its target |
| | | err_div | [7] | 0 | no CLK_DIV edge, or no count within two windows |
| | | busy | [8] | 0 | a command is waiting or running |
| 0x5 | COUNT | count | [15:0] | 0 | CLK_DIV count of the last window |
| 0x6 | RP | code | [4:0] | 16 | R_P code (fine frequency trim, a higher code giving a lower F) |

The control logic notes (section "Errors, aborts and writes during a command") give the rules for
clearing the flags, for aborts and for writes during a command.

## Modes and sequences

Each step takes one reference cycle (30.5 µs). A CTRL write reaches the sequencer at the first
rising clk_ref edge after the falling edge that follows it, so EN_OUT rises at most four and a half
reference cycles (137.3 µs) after a RUN written alone. A write made while an earlier one is still
crossing to clk_ref follows it one reference cycle later, so the RUN of the cold start, written back
to back after the codes, raises EN_OUT within five and a half cycles (167.8 µs). The clk_ref side
leaves reset on the second rising clk_ref edge after rst_n rises. Writes made before then cross
together once it has, and a RUN among them raises EN_OUT within six cycles (183.1 µs) of rst_n's
rise. Codes written ahead of RUN reach the outputs no later than RUN, at any spacing, so the start
runs on them. The loop is within 0.5% of its final frequency when EN_OUT rises, so these bounds are
the enable times, and the table of characteristics gives the measured ones.

| Change | Steps | Time to CLK_OUT |
|---|---|---|
| off → run | EN_VI with PRESET; EN_AMP; EN_RING with PRESET released; EN_OUT | 137 µs from RUN written alone, 168 µs with the codes just before it, worst clk_ref phase |
| run → standby | EN_OUT low; HOLD; EN_RING, EN_AMP and EN_VI low | |
| standby → run, RUN arriving within four reference cycles of HOLD's rise | EN_VI; EN_AMP; EN_RING with HOLD released; EN_OUT | 137 µs from the write, V_CNTRL kept |
| standby → run, RUN arriving later | as off → run | as off → run |
| any → off | EN_OUT low; everything low with PRESET high | |

An off or standby written during a start or a wake keeps EN_OUT low, and the part ends in the mode
written. A mode change during a calibration command aborts it, and BAND, RN, CS and RP read back the
codes restored on the outputs. A standby entered during a command ends it in the same way, and the
command does not resume after the wake.

## Output gate

EN_OUT comes from clk_ref and is asynchronous to the ring, so outbuf samples it with two flops on
the ring's falling edge, and the second flop's slave is the gating latch, open only while the ring
output is low. The first CLK_OUT pulse comes 1.5 to 2.5 ring periods after EN_OUT rises, and the
last one ends 1.0 to 2.0 periods after it falls. CLK_OUT pulses are whole at every EN_OUT timing:
across ±10 ps of each sampling edge in 0.2 ps steps the shortest and the longest pulse were 99.995
and 100.005% of a whole one at tt, 99.994 and 100.006% at ss and 99.717 and 100.289% at ff (bench
gate, row gate_pulse, CI run of 006803f, 2026-12-23). From the first flop's
resolution time (tau 18 to 47 ps in the same run), the mean time between cut pulses at one EN_OUT
change a millisecond is more than 10^81 years at every corner (doc/gate.md). After EN has been low for
0.2 to 0.5 µs a slow clear holds the gate shut, so a ring that starts before EN_OUT passes no
pulse.

## Standby

In standby the ring, the OTA and the V-I converter are off, HOLD keeps V_CNTRL on C_F, and the codes
stay on the outputs and in the registers. STATUS reads standby within two clk_bus cycles of HOLD's
rise.

The logic counts a standby from HOLD's rise to the arrival of RUN. A RUN that arrives within four
reference cycles wakes with V_CNTRL kept, because C_F then floats for at most six cycles (183 µs).
The ring then restarts up to 18% slow, the loop is within 0.5% at most 4.1 µs after EN_RING, well
before EN_OUT, and the first count after the wake is off its settled value by at most 1.12 counts,
inside the monitor's settle window of ±9 (125 °C, the table below). A host that
polls STATUS at least every 5 µs and writes RUN within 95 µs of reading standby keeps V_CNTRL at any
clk_ref phase (integration's standby_and_back). A RUN written 107 µs or more after that read restarts
through PRESET. A wake whose first count is outside ±30% restarts as off → run.

V_CNTRL drifts by up to 0.26 V/ms at 125 °C with the ring stopped on it, so a longer standby wakes through PRESET on the codes it
holds, with no new calibration. The longest standby tested is one second of clk_ref time after the
production calibration, once at 27 °C and once with the die moved from 27 to 85 °C during it. Every
code and enable held on every reference cycle of it, and CLK_OUT ran within 0.5% of its final
frequency from EN_OUT's rise. The one-second figures below come from the logic bench (`signoff sim
signoff/nowvane.toml logic --corner tt`, RTL and model, tt, ss and ff) on commit baa21fb, 2026-12-25. The short-standby figures come from the droop bench on the
extracted ring and the schematic OTA with the loop closed by a stand-in for the FVC, with SENSE
1.8 mV either side of VREF (the largest offset of the mismatch samples), the worse sign given, in
the CI runs of 83075d8, 7160647 and 8b0febf, 2026-12-24 and 25, which read the same (rows wake_droop, wake_recover and wake_first_count; doc/droop.md
gives the bench). The first count takes every cycle that the ring gains or
loses after EN_RING, although the monitor's window opens two reference cycles later.

| Wake | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Short standby, RUN write to EN_OUT | V_CNTRL kept, worst clk_ref phase | | | 137.3 | µs |
| Short standby, V_CNTRL at the restart against its held value | 125 °C, tt, ss, ff, SENSE offset ±1.8 mV | | 12.7 | 38.6 | mV |
| Short standby, EN_RING to the loop within 0.5% | same | | 3.2 | 4.3 | µs |
| Short standby, first count off its settled value | same | | 0.49 | 0.95 | counts |
| One-second standby, RUN write to within 0.5% | 27 °C, worst clk_ref phase | 137.0 | 137.0 | 137.2 | µs |
| One-second standby, RUN write to within 0.5% | die from 27 to 85 °C during it | 137.0 | 137.1 | 137.1 | µs |
| Frequency after a one-second standby, against before it | 27 °C | | 0 | | % |
| Frequency after a one-second standby, against before it | die from 27 to 85 °C | −0.102 | −0.088 | −0.088 | % |

## Calibration

Calibration runs with EN_OUT low. The host runs the band search at 27 °C, the two halves of the TC
trim with the part held at 0 °C and then at 85 °C, and then the C_S search and the R_P fine trim at
27 °C. The R_P trim moves F by about 0.04% a code over at least 1%. After it the logic's count lies
within ±0.1% of 64 MHz (31,250 ± 31 over 256 reference cycles), and the model's frequency lay within
0.02% at tt, ss and ff. The target lies beyond the trim's range when the C_S search has left F more
than about 0.6% off, and the command then sets err_range and leaves RP as it was.

| Command | Time from the CTRL write to BUSY clear |
|---|---|
| Band | 1.6 to 3.0 ms |
| TC trim, each half | 64.4 to 65.8 ms |
| C_S | 7.5 ms |
| R_P | 36.8 ms |

The times come from the same logic bench run, polling STATUS once a reference cycle.
integration/nowvane_sequences.py holds these sequences as data that a host can replay, and the
logic bench replays them at tt, ss and ff.

## Electrical characteristics

Conditions: VDD 1.14 to 1.26 V, −40 to 125 °C, after the production calibration. Figures come from
`bash .ci/run` on a clean clone of commit 8b0febf, 2026-12-25 (the README gives every point), except
where a note says otherwise. Extracted means the drawn FVC core's and ring's extractions with the
other cells' schematics and their estimated wire loads. That run gave SIGNOFF PASS.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output frequency after both trims | 27 °C, tt, ss, ff | 63.964 | 63.991 | 64.009 | MHz | extracted, closed loop |
| Output frequency | −40 and 125 °C, tt, ss, ff | 63.560 | | 63.792 | MHz | extracted, closed loop |
| Temperature coefficient, box method | −40 to 125 °C, tt, ss, ff | | 23.6 | 40.2 | ppm/°C | extracted, balance bench |
| Temperature coefficient, mismatch | six samples at tt | 23.0 | | 25.0 | ppm/°C | extracted, balance bench |
| Supply sensitivity | 1.14 to 1.26 V, 27 °C, tt, ss, ff | | 0.22 | 0.52 | %/V | extracted, balance bench, resolution 0.007 to 0.018 %/V |
| Supply sensitivity, mismatch | six samples at tt | 0.02 | | 0.39 | %/V | extracted, balance bench |
| Supply sensitivity, mismatch | three samples at ss | 0.23 | | 0.67 | %/V | extracted, balance bench |
| Supply sensitivity, mismatch | three samples at ff | 0.08 | | 0.40 | %/V | extracted, balance bench |
| Spur at 4 MHz | settled loop | | −66.5 | −51.7 | dBc | extracted, closed loop |
| Duty cycle | CLK_OUT into 100 fF | 46.0 | 50.9 | 53.2 | % | extracted, closed loop |
| Loop bandwidth | tt 27 °C, ss 125 °C, ff −40 °C | 179 | 227 | 288 | kHz | model, fitted on the extractions |
| Phase margin | same points | 65.3 | 69.0 | 72.0 | ° | model, fitted on the extractions |
| Enable time, RUN write to within 0.5%, RUN written alone | worst clk_ref phase, tt, ss, ff | 137.0 | | 137.2 | µs | RTL and model, logic bench |
| Enable time, cold start as shipped (codes and RUN back to back) | eight clk_ref phases, tt, ss, ff | 138.8 | | 165.6 | µs | RTL and model, logic bench |
| Enable time, cold start begun 2 µs after rst_n rises | eight phases of rst_n's rise, tt, ss, ff | 152.0 | | 178.9 | µs | RTL and model, logic bench |
| First count after a short wake, off its settled value, six floated cycles | 125 °C, tt, ss, ff, SENSE ±1.8 mV | | 0.49 | 0.95 | counts | extracted ring, schematic OTA, bench droop (Standby) |
| V-I converter start, EN to I_FVC within 1% of its settled value, SENSE within 20 mV of VREF | 1.14 V, −40 °C, tt, ss, ff | 4.58 | | 8.48 | µs | schematic, block bench |
| Supply power | tt, 27 °C, 1.2 V, 100 fF load | | 119.4 | | µW | extracted, closed loop |
| Supply power | ss 27 °C 1.14 V; ff 27 °C 1.26 V | 89.9 | | 159.6 | µW | extracted, closed loop |
| Period jitter, rms, all sources | tt 27 °C, ss 125 °C, ff −40 °C, in the loop | 6.96 | 8.49 | 10.75 | ps | ISF and .noise estimate, model bench (Jitter and phase noise) |
| Phase noise at 100 kHz offset | same | −73.9 | −73.0 | −71.9 | dBc/Hz | same |
| Phase noise at 1 MHz offset | same | −101.2 | −99.7 | −99.7 | dBc/Hz | same |
| Ring band at VPRE, cover of 64 MHz either side | 27 °C, tt, ss, ff | 12.2 | 44.8 | | % | extracted ring, bench ring |
| Analog area | | | 55,083 | | µm² | FVC core (9,450) and ring (13,221) drawn, others estimated |

The typical column is the tt point at 27 °C where one is given.

## Power by block

Each block's own testbench at tt, 27 °C, 1.2 V, with the loop's codes (band 1, V_CNTRL 0.632 V),
`scripts/spice_run.py` on the schematics, 2026-12-21. The closed loop's total at the same point is in
the table above.

| Block | Power (µW) | Condition |
|---|---|---|
| Ring with its pass PMOS | 86.8 | 63.85 MHz, V_CNTRL 0.632 V |
| V-I converter | 15.9 | I_FVC and IOTA on, R_N code 128 |
| Output buffer | 12.1 | 100 fF load at 64 MHz |
| V_REF divider | 5.5 | |
| ÷16 | 1.8 | 64 MHz |
| Phase generator | 1.5 | 64 MHz |
| OTA | 0.3 | |
| Sum | 123.9 | |

## Jitter and phase noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter and
phase noise here are estimates. The model bench builds them at each corner at the calibrated codes
and the model's lock voltage, from the ring's own noise and from the loop's own sources:

- The impulse sensitivity function (ISF) of each ring node and of VRING comes from 30 charge kicks of
  1 fC in one transient at 200 steps a cycle. Each kick's time shift is read against a run without
  kicks over every node's crossings a few cycles later.
- `.noise` at 20 bias points of one cycle holds the five ring nodes and VRING at their voltages there.
  Each holder's current is the noise that the devices inject into that node, and the output weights
  it by the node's ISF, so it is the timing rate dx/dt. The cycle's average of its density gives the
  ring's phase noise, and each device's share gives the breakdown by source.
- `.noise` of the OTA and the V-I converter with the V_REF divider (benches/inband_noise.sp) at the
  lock's R_N and R_P codes, with V_CNTRL held at the lock voltage and V_H at the OTA's balance. The
  output is the fractional frequency error that the loop settles to, I_FVC's share less the OTA's
  output current over G_m·V_H. I_FVC first passes the FVC's own response (the period's average, the
  sharing with C_L at the fitted pole a, and the hold), built from delay lines, so noise that moves
  I_FVC and SENSE together (V_REF, the converter's amplifier and its bias) cancels only as far as
  that response allows.
- C_S's kT/C. The reset leaves kT/C_S on C_S, and the sample gate leaves kT(1/C_S + 1/C_VH) between
  C_S and V_H as it opens, where C_VH is the capacitance on V_H between samples (benches/fvc_hold.sp
  with the OTA's input). Each reaches F over V_H as a sequence held at the FVC's rate. The PH1
  switch's kT/C only moves charge between C_L and C_S, and the next samples return it.

Each source reaches the output through the fitted sampled loop at the point's K_I. The ring's own
noise is corrected by 1/(1 + L(z)), and a source referred to V_H passes the OTA's integrator over
1 + L(z), which is a low-pass at the loop's bandwidth. Above half the FVC's rate the loop's correction
is left out. The sources are independent, so their densities and jitter variances add. Period
jitter is the integral of the density of fractional frequency times sin²(πfT)/(πf)² from 1 kHz up,
and slower wander counts as frequency drift. Averaging over the cycle counts the ring's flicker with
the ISF's rms value in place of its mean, which overstates the upconverted flicker. The level restore
and the output buffer, which add edge noise after the ring, are left out.

The table gives the estimate of the CI run of 8b0febf at each corner's own point, on
the extracted ring with C_F at 7.39 pF: tt 27 °C (band 1, K_I 0.230, 227 kHz), ss 125 °C (band 0,
K_I 0.193, 179 kHz) and ff −40 °C (band 2, K_I 0.279, 288 kHz). Inside the bandwidth the loop's own
sources set the phase noise, about 19 dB above the ring's at 100 kHz at tt, and they carry 49 to 76%
of the jitter's variance. Most of it is the V-I converter's. Below 100 kHz that is the flicker of its current mirror
(M_R and M_O, both of which reach I_FVC). From 0.1 to 1 MHz it is mostly its bias (M_B4 and R_B of
the IOTA multiplier, through the amplifier's load M7) moving VG, because SENSE reaches the OTA at
once and I_FVC only through the FVC's lagging response, so the two no longer cancel.

| Source, period jitter (ps rms) | tt 27 °C | ss 125 °C | ff −40 °C |
|---|---|---|---|
| Ring, every device | 4.91 | 7.70 | 3.44 |
| V-I converter with the V_REF divider | 6.59 | 7.07 | 5.75 |
| OTA | 1.76 | 2.14 | 1.50 |
| C_S kT/C | 1.21 | 1.30 | 1.16 |
| All sources | 8.49 | 10.75 | 6.96 |
| L(100 kHz), ring alone; all sources (dBc/Hz) | −92.1; −73.0 | −88.3; −71.9 | −97.4; −73.9 |

## Simulation model

The IP is delivered with a SystemVerilog model for SoC simulation, `nowvane_ip` (rtl/model/), which
places the control logic as it is around a real-valued model of the analog macro. The macro's model
follows the sampled loop of model/loop.py with the parameter sets fitted at tt, ss and ff, and takes
the die temperature and the supply as real variables that a testbench may move. It models the
frequency law in the codes, the loop's FVC-rate update, PRESET, HOLD, the V-I converter's start,
the standby drift and EN_OUT's gate, and it leaves out phase noise (a seeded white period jitter at
the estimate above can be switched on) and supply ripple. It runs under Icarus and under Verilator
(`--timing`). tests/sv/run.py replays the register sequences of integration/ on it and on the
Python model and compares the codes, the mean period, the enable time and the flags. The ports,
parameters, cases and the simulation speed are in doc/sv_model.md.

## Known issues

- The ring's K_vco at lock is above its design window at tt and ss (F114). C_F was made 20% larger
  to hold K_I within 0.12 to 0.30 (F119), and the loop bandwidth runs from 159 to 295 kHz over the
  corners and mismatch samples.

## Plots

- doc/plots/ring_tuning.png: the extracted ring's tuning curves per band at tt.
- doc/plots/lock_transient.png: V_CNTRL and the frequency of the closed loop at tt.
- doc/plots/phase_noise.png: the phase noise by source at tt, 27 °C, each source as the loop passes
  it, an estimate as above.
- doc/plots/fvc_core_layout.png and ring_layout.png: the drawn FVC core and ring.
- doc/plots/cold_start.png: the SystemVerilog model from reset through the production calibration
  and a cold start on its codes at tt, ss and ff (doc/sv_model.md).
