# Standby droop of V_CNTRL and the short wake

In standby the OTA's HOLD switches open and C_F keeps V_CNTRL while the ring, the OTA and the V-I
converter are off. A short wake restarts the ring on the kept V_CNTRL, so the loop starts near lock.
What the loop sees at that restart is not only C_F's leak. The ring's pass PMOS puts about 270 µm² of
gate on V_CNTRL, and its channel charge moves twice: when the ring stops and its drain rises to VDD,
and when the ring restarts. The OTA adds a third step. During WAKE_AMP it runs with its output
isolated by HOLD and its reference on SENSE, so its output node swings by the V-I converter's and its
own offsets at open-output gain, and that node's charge joins C_F when HOLD falls with EN_RING.

This note measures V_CNTRL through the stop, the standby and the wake, with the ring in place and
the enables and HOLD stepped as rtl/sequencer.sv steps them, and then the loop's recovery and the
cycles that the first count after the wake gains or loses (review findings D17 and D21).

## Bench

benches/ring_standby.sp holds the ota and ring cells, with 20 fF on RO for div16 and outbuf. Four
stand-ins replace the rest of the loop:

- VREF, and VPRE on it, is VDD/2 behind the divider's 55 kΩ while EN_VI is high and 0 V after.
- IOTA is 0.3 µA while EN_VI is high.
- SENSE, the OTA's reference, is VREF plus vos while EN_VI is high. The bench runs vos = +1.8 and
  −1.8 mV, the largest sum of the V-I converter's and the OTA's offsets among the mismatch samples
  (ff sample 1 in doc/supply.md).
- V_H is VREF + g·(V_CNTRL − vc0) through a lag of τ = T/ln(1/a) = 228 ns (T = 250 ns, a = 1/3),
  where g = VREF·|K_vco|/F comes from the ring's measured tuning (1.8 to 2.3 per volt) and vc0 is
  the ring's own V_CNTRL for 64 MHz. PRE holds V_H at VREF from HOLD's rise until one FVC period
  after EN_RING, where the real FVC takes its first sample. The lag also keeps steps off V_H, which
  stopped runs with a time step too small at xota.n1m.

The ring runs from 0.1 µs with the loop closed through the stand-ins. HOLD rises at 8 µs, and one
reference cycle (30.5 µs, DOWN_HOLD) later EN_RING, EN_AMP and EN_VI fall together. A wake at N
cycles from HOLD's rise raises EN_VI at N − 2, EN_AMP at N − 1, and EN_RING at N with HOLD falling
on the same edge, as the sequencer does in WAKE_VI, WAKE_AMP and WAKE_RING. The loop then runs for
10 µs.

The deck prints V_CNTRL's steps, and scripts/bench.py counts the rest from RO's rising edges:

| Figure | Definition |
|---|---|
| Stop kick | V_CNTRL's rise from the end of DOWN_HOLD to 1 µs after EN_RING's fall |
| Drift while stopped | V_CNTRL's slope from 1 µs after the stop to 0.1 µs before EN_RING |
| Restart step | V_CNTRL's change from 0.1 µs before EN_RING to the loop's first sample, one FVC period after EN_RING (HOLD's release and the ring's restart) |
| Wake droop | V_CNTRL at HOLD's rise less V_CNTRL at the loop's first sample; negative starts the ring slow |
| Recovery | EN_RING to the end of the last 16-cycle block more than 0.5% off the settled frequency |
| Cycles | RO's rising edges from EN_RING to the last 3 µs of the run, less the settled frequency of those 3 µs times the same interval |
| First count | the cycles over 16, in counts of the monitor's 16-cycle window |

The settled frequency must not drift by more than 0.1% between the halves of its 3 µs, or the bench
fails. Every measure of the deck starts from a sentinel and prints "droop check failed" if it is
left unset, which fails the run.

The first count takes every cycle gained or lost after EN_RING as its own error, as the loop bench's
first_count_err_pct does. In the RTL the window opens later: RUN begins one reference cycle after
EN_RING, the monitor's gate rises at the edge after that and then crosses two CLK_DIV flops, so the
window opens at least 61 µs after EN_RING. The recovery is over by then, and the figure bounds the
real count from above.

The stand-in leaves out the FVC's sample-and-hold delay within a period, the first sample's kick
(0.6 to 1.4 mV in the model cases) and the V-I converter's start after EN_VI, which ends within
8.5 µs of WAKE_VI's 30.5 µs. The model's wake from the same start, which has the first two, is
given under Model below.

The deck integrates with Gear. With trap, runs at ff and ss 125 °C stopped with a time step too small
at the OTA's floating input stack (xota.n1m), and the vref_div cell itself stopped one at its EN
inverter, which is why VREF is a stand-in.

## Results

`signoff sim signoff/nowvane.toml droop --corner C --samples 0 --at temp=125`, schematic ota and ring,
SHORT_STANDBY = 4 (six floated cycles), the two offset signs running at once. tt and ss ran at commit
c866661 (tt from 2026-12-23 23:58, ss on 2026-12-24), ff at 9b2bb04 on 2026-12-24, whose bench is the
same. A run at ff before c866661, with the same deck less the OTA output's measure, gave the same
figures, and so did ss at commit 1041aa2 (2026-12-24, 5.16 minutes and 9.33 CPU minutes), which
prints DOWN_HOLD's rise as well.

| Corner | vos | Band, vc0 | Stop kick | Drift while stopped | Before EN_RING | OTA output before EN_RING | Restart step | Wake droop | First FVC period | Recovery | Cycles | First count |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +1.8 mV | 1, 0.710 V | +47.9 mV | +89.8 mV/ms | +62.4 mV | 0.963 V | −43.7 mV | −18.68 mV | −10.5% | 3.17 µs | −8.9 | −0.56 |
| tt | −1.8 mV | 1, 0.710 V | +48.2 mV | +90.6 mV/ms | +62.9 mV | 0.567 V | −45.3 mV | −17.60 mV | −10.2% | 3.15 µs | −8.3 | −0.52 |
| ss | +1.8 mV | 0, 0.664 V | +32.6 mV | +29.4 mV/ms | +37.4 mV | 0.871 V | −31.2 mV | −6.23 mV | −8.2% | 2.14 µs | −6.6 | −0.41 |
| ss | −1.8 mV | 0, 0.664 V | +32.8 mV | +29.6 mV/ms | +37.7 mV | 0.504 V | −32.5 mV | −5.26 mV | −7.6% | 2.12 µs | −6.2 | −0.38 |
| ff | +1.8 mV | 2, 0.777 V | +62.1 mV | +256.3 mV/ms | +103.1 mV | 1.040 V | −50.1 mV | −53.00 mV | −18.2% | 4.07 µs | −17.9 | −1.12 |
| ff | −1.8 mV | 2, 0.777 V | +62.5 mV | +258.1 mV/ms | +103.8 mV | 0.629 V | −51.8 mV | −52.06 mV | −17.9% | 4.04 µs | −17.4 | −1.09 |

Before EN_RING the OTA's output node sits 0.16 to 0.19 V above V_CNTRL with +1.8 mV and 0.20 to
0.25 V below it with −1.8 mV, so the offset does swing it either way. Its charge is small against C_F: the
restart step differs by 1.3 to 1.6 mV between the signs, so the release moves V_CNTRL by about
±0.6 to ±0.8 mV. The ring's restart makes nearly all of the step, and it is over within 3 ns of
EN_RING, as the bucket dumps into VRING. The loop's first sample then finds the ring 8 to 18% slow.
Part of that is V_CNTRL, and part is VRING recharging from 0.05 to 0.06 V, which slows the first
cycles even at ss, where V_CNTRL restarts only 6 mV high.

The loop comes within 0.5% in 2.1 to 4.1 µs and loses 6 to 18 ring cycles on the way, which is 0.38
to 1.12 counts of the first window. The settled frequency after the wake is within 0.04% of the
one before HOLD, and it drifts by at most 0.007% over the last 3 µs.

Each corner took 4.7 to 5.6 minutes and 9.0 to 10.6 CPU minutes (the bench's own and its children's,
from getrusage): tt 5.57 and 10.64, ss 4.73 and 8.97, ff 5.23 and 9.76. Other sessions' runs were
loading the same 8 cores (load 6 to 7). The two wake runs take nearly all of it, about 4.4 minutes
each, against about 3 minutes for the single run with HOLD held, because the loop now runs 10 µs
after EN_RING where that run stopped 2 µs after it.

## Bound

A RUN taken c cycles after HOLD's rise floats C_F for c + 2 cycles, so SHORT_STANDBY = 4 floats it
for up to six. The monitor settles within 1,953 ± 9 counts, and the worst first count above is
1.12 counts (ff, +1.8 mV), which leaves 7.9 counts, far more than the tenth of the limit (0.9 counts)
that we keep as margin at every corner. The recovery, 4.1 µs at the worst, leaves 26 µs of the
WAKE_RING cycle before EN_OUT rises. SHORT_STANDBY stays at 4.

The margin is wide because the loop takes V_CNTRL back within a few microseconds, so a restart
53 mV off lock costs about one count. We did not raise SHORT_STANDBY, which would need this bench at
the new bound and a longer drift with the ring stopped.

## Sign-off rows

The bench droop (`scripts/bench.py droop`) runs at 125 °C at tt, ss and ff in every sign-off, with
SHORT_STANDBY + 2 floated cycles read from rtl/sequencer.sv, and prints its minutes and CPU minutes.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| wake_first_count | worse sign's first count, magnitude | 9 counts | 0.558 | 0.414 | 1.121 |
| wake_recover | worse sign's recovery to 0.5% | 30.5 µs | 3.173 | 2.139 | 4.068 |
| wake_droop (printed) | worse sign's wake droop, magnitude | 53 mV | 18.678 | 6.230 | 53.005 |

wake_droop was the budget that stood in for the first count and the recovery before either was
measured. It came from the wake check's ±30% with room for the spread of K_vco, on the view that
the ring's restart frequency goes straight into the first count (Runs with HOLD held, below).
wake_first_count and wake_recover now hold what it guarded, so wake_droop stays in the table as a
printed figure that gates nothing. With HOLD released and +1.8 mV on SENSE it reads 53.005 mV at ff,
over the old budget by 5 µV (F106).

## Model

The loop model (model/loop.py) takes the short wake from a standby_wake section of its parameter
set: a stop kick as the ring stops under HOLD, a drift while the ring is stopped, and a restart
step as the ring restarts on a floated C_F with HOLD released. While the ring still runs under HOLD
(DOWN_HOLD) C_F holds, so the stop kick counts that cycle's rise too (0.4 to 2.3 mV). Parameter sets
without the section keep the OTA-alone drift of standby_droop_v_per_s from HOLD's rise.

A loaded run costs more than a sign-off point can carry, and no figure of the loop or model bench
reads the terms, so only the integrators' parameter sets carry them. `make cases` measures them
with the droop bench's own runs at 125 °C at each corner (scripts/model_cases.py), the mean of the
two signs, and the model applies them at every temperature. The runs above gave:

| Corner | Stop kick | Drift while stopped | Restart step |
|---|---|---|---|
| tt | +48.99 mV | +90.23 mV/ms | −44.52 mV |
| ss | +33.13 mV | +29.46 mV/ms | −31.85 mV |
| ff | +64.52 mV | +257.2 mV/ms | −50.94 mV |

With these terms fitted into the parameter sets of that time (since regenerated by `make cases`,
see the README), from its lock at 125 °C, the model's longest short wake restarts 18.2, 5.8 and 52.8 mV
above the held V_CNTRL at tt, ss and ff, within 0.3 mV of the bench's mean, and comes within 0.5%
in 2.9, 2.6 and 2.4 µs, losing 0.35, 0.17 and 0.73 counts (tests/test_model.py holds the start to
1 mV and the recovery to a third of the WAKE_RING cycle). It loses fewer cycles than the bench
because its ring restarts at its tuning curve's frequency at once, without VRING's recharge.

## Runs with HOLD held through the wake

Before finding D21 the bench kept HOLD high through the wake and tied the OTA's reference to VREF,
so its figure was V_CNTRL 1 to 2 µs after EN_RING, before the OTA could act. In those runs V_H sat
at VREF from HOLD's rise, and "wake droop" was V_CNTRL at HOLD's rise less its average 1 to 2 µs
after EN_RING rose. They are kept here because failure notes F97 and F102 cite them.

### Standalone runs

Runs of 2026-12-23, one corner each, with the two-NMOS PRESET switch in spice/ota.spice:

    python3 scripts/spice_run.py benches/ring_standby.sp --corner C --temp T -D vc0=V -D b0=B0 -D b1=B1 -D nwake=N

vc0 and the band are the lock point of the model cases (tests/cases/model_C.json) at that
temperature: tt band 1, ss band 0, ff band 2. The standalone corners carry their own supply and
passives (tt 1.2 V typical, ss 1.14 V wcs, ff 1.26 V bcs).

| Corner | Temperature | N | V_CNTRL at HOLD | Stop kick | Stopped leak | Before EN_RING | VRING before EN_RING | Wake droop | Frequency shift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 125 °C | 4 | 0.712 V | +47.8 mV |  | +57.1 mV | 0.050 V | −11.6 mV | −3.9% |
| tt | 125 °C | 7 | 0.712 V | +47.8 mV | +87 mV/ms | +64.8 mV | 0.050 V | −21.1 mV | −7.1% |
| ss | 125 °C | 4 | 0.665 V | +32.5 mV |  | +35.7 mV | 0.166 V | −3.7 mV | −1.6% |
| ss | 125 °C | 7 | 0.665 V | +32.5 mV | +28 mV/ms | +38.2 mV | 0.046 V | −6.8 mV | −2.9% |
| ff | 125 °C | 4 | 0.779 V | +61.9 mV |  | +88.4 mV | 0.064 V | −34.1 mV | −9.8% |
| ff | 125 °C | 5 | 0.779 V | +61.9 mV |  | +95.7 mV | 0.064 V | −43.5 mV | −12.5% |
| ff | 125 °C | 6 | 0.779 V | +61.9 mV |  | +102.7 mV | 0.064 V | −52.3 mV | −15.0% |
| ff | 125 °C | 7 | 0.779 V | +61.9 mV | +252 mV/ms | +109.3 mV | 0.064 V | −60.7 mV | −17.5% |
| tt | 27 °C | 7 | 0.632 V | +52.4 mV | +80 mV/ms | +67.6 mV | 0.491 V | −19.4 mV | −7.0% |
| tt | −40 °C | 7 | 0.597 V | +54.4 mV | +68 mV/ms | +67.3 mV | 0.582 V | −16.7 mV | −6.4% |
| ff | 27 °C | 6 | 0.702 V | +67.0 mV |  | +101.9 mV | 0.311 V | −45.8 mV | −14.3% |
| ff | 27 °C | 7 | 0.702 V | +67.0 mV | +216 mV/ms | +107.6 mV | 0.276 V | −53.3 mV | −16.6% |
| ff | −40 °C | 7 | 0.668 V | +69.4 mV | +166 mV/ms | +100.7 mV | 0.556 V | −41.8 mV | −13.7% |

N counts the cycles from HOLD's rise to EN_RING's, which are the cycles that C_F floats. The stop
kick is the rise of V_CNTRL within 1 µs of EN_RING's fall, the stopped leak is the slope from cycle
2 to cycle 5 (while EN_VI is still low), and "before EN_RING" is V_CNTRL's change from HOLD's rise
to 0.1 µs before the wake. A positive wake droop starts the ring fast, a negative one slow.

With the single 1/0.5 µm switch that this one replaces, the same bench gave 29.5 mV at tt with
N = 4, 160.6 mV at tt with N = 8 and 97.5 mV at ff with N = 4, all of them fast (F97).

Three effects now make the wake droop, and all of them come from the ring:

- The stop lifts V_CNTRL by 33 to 69 mV as the pass PMOS's drain rises to VDD.
- While stopped, V_CNTRL keeps rising, at +28 mV/ms at ss, +87 mV/ms at tt and +252 mV/ms at ff
  (125 °C), and still at +166 mV/ms at ff −40 °C. Most of it is the pass PMOS's gate current. With
  source and drain at VDD and its gate at 0.85 V, that device alone puts 0.35 nA on V_CNTRL at tt
  and 2.2 nA at ff (125 °C).
- VRING leaks to 0.05 to 0.06 V within seven cycles at 125 °C, so the restart charges an empty
  decap and pulls V_CNTRL down by 32 to 54 mV. At 27 and −40 °C VRING keeps 0.28 to 0.58 V, and
  the restart still takes back 48 to 59 mV.

The restart takes back less than the stop and the standby rise put on, so every wake now starts
slow. The PRESET switch loses 6 pA of C_F at ff 125 °C (0.7 mV/ms), and the OTA alone
(benches/ota_standby.sp) from 0.78 V at ff 125 °C now rises at +19.1 mV/ms, against −5.6 V/ms with
the old switch. EN_VI's rise two cycles before the wake no longer moves V_CNTRL, because the
switch's V_CNTRL side stays off with its gate 0.55 V or more below V_CNTRL.

The switch sets V_CNTRL to within 1 mV of VDD/2 in at most 2.9 µs of EN_VI's rise (ss 125 °C,
from 0 V, behind the divider's 55 kΩ), against the 30.5 µs of UP_VI. We checked that with a deck of
the ota cell alone, not kept, over tt, ss and ff at −40, 27 and 125 °C from 0 and 1.2 V, with the
OTA off as in UP_VI and 0.6 pF of the ring's gate on V_CNTRL. Its error at the end
of UP_VI is below 0.02 mV, and the release step in the OTA bench is −0.5 to −0.9 mV.

### Budget of 53 mV

The wake check accepts a first count within ±30%, and the restart must bring the loop within 0.5%
in the WAKE_RING cycle, before EN_OUT. The model cases give the second with a wide margin. From a
start 53 mV below lock the model settles within 0.5% in 4.5 µs at tt, 6.0 µs at ss and 3.3 µs at ff
(125 °C), and even the PRESET start, which lies 95 to 149 mV below lock at 125 °C, settles in
8.1 µs at the worst. The OTA does not narrow this: below lock it sources its slew current from the
mirror, whatever its gain there.

The ±30% is the tighter number. At 125 °C the model's tuning reaches +30% at 93 mV below lock at tt
(|K_vco| 212 MHz/V), 72 mV at ss (267 MHz/V) and 109 mV at ff (179 MHz/V). We keep 53 mV as the
budget, applied to the wake droop as measured here. It starts the ring at most 22% fast at ss, which
leaves eight points of the check's range for the K_vco spread of samples and layout. The same 53 mV
holds above lock, where the check is reached at 72 mV at ss.

### Bound from the droop

A RUN taken c cycles after HOLD's rise floats C_F for c + 2 cycles (WAKE_VI and WAKE_AMP follow
before HOLD falls), so SHORT_STANDBY = 5 floats it for up to seven.

| Corner | Temperature | Floated cycles within 53 mV | Figures |
|---|---|---|---|
| tt | 125 °C | at least 7 | −11.6 mV at 4, −21.1 mV at 7 |
| ss | 125 °C | at least 7 | −3.7 mV at 4, −6.8 mV at 7 |
| ff | 125 °C | 6 | −43.5 mV at 5, −52.3 mV at 6, −60.7 mV at 7 |
| ff | 27 °C | 6 | −45.8 mV at 6, −53.3 mV at 7 |
| ff | −40 °C | at least 7 | −41.8 mV at 7 |
| tt | 27 °C, −40 °C | at least 7 | −19.4 and −16.7 mV at 7 |

The worst case is ff at 125 °C, with ff at 27 °C close behind, because the gate current falls little
with temperature. Both hold six floated cycles, which is SHORT_STANDBY = 4, with 0.7 mV of margin at
125 °C. At SHORT_STANDBY = 5 the seven-cycle wake at ff 125 °C restarts 60.7 mV high and 17.5% slow,
inside the check's ±30% but 7.7 mV outside the budget.

The restart drop alone reaches 54 to 59 mV at ff (54.3 mV at 125 °C with N = 4, 58.9 mV at −40 °C
with N = 7), which is above the budget, but it opposes the stop kick and the standby rise. Holding
VRING up in standby would therefore make the wake worse (109 mV high at ff 125 °C after seven
cycles) unless the kick and the rise are cut with it. The rise is the
pass PMOS's gate current, so the fix in the ring is to lower that device's gate drive while stopped,
for example by letting its source fall from VDD, together with the drain's rise that makes the kick.

### Sign-off runs of the droop alone

The bench droop (`scripts/bench.py droop`) and the row wake_droop (at most 53 mV, signoff/nowvane.toml)
held the bound in every sign-off run at 125 °C at tt, ss and ff. The bench measured the ring's tuning
as the model bench does, kept the band that calibration keeps, started from the ring's own V_CNTRL for
64 MHz at 125 °C, and ran benches/ring_standby.sp with SHORT_STANDBY + 2 floated cycles, read from
rtl/sequencer.sv. `signoff sim signoff/nowvane.toml droop --corner C --samples 0 --at temp=125`,
2026-12-23, beside a whole CI run:

| Corner | Band | Start V_CNTRL | Stop kick | Before EN_RING | Wake droop | Frequency shift | Minutes |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.710 V | +48.1 mV | +62.7 mV | −18.2 mV | −6.0% | 8.4 |
| ss | 0 | 0.664 V | +32.8 mV | +37.7 mV | −5.9 mV | −2.6% | 7.5 |
| ff | 2 | 0.777 V | +62.3 mV | +103.5 mV | −52.8 mV | −15.1% | 4.4 |

The start here is the free-running ring's V_CNTRL for 64 MHz, not the model case's lock point, so the
figures differ a little from the table above (ff: 52.8 against 52.3 mV). At ff the row's margin was
0.2 mV.
