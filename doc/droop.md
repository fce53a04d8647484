# Standby droop of V_CNTRL with the ring's load

In standby the OTA's HOLD switches open and C_F keeps V_CNTRL while the ring, the OTA and the V-I
converter are off. A short wake restarts the ring on the kept V_CNTRL, so the loop starts near lock.
What the loop sees at that restart is not only C_F's leak. The ring's pass PMOS puts about 270 µm² of
gate on V_CNTRL, and its channel charge moves twice: when the ring stops and its drain rises to VDD,
and when the ring restarts. This note measures V_CNTRL as the ring restarts, with the ring in place
and the enables stepped as the sequencer steps them (review finding D17).

## Bench

benches/ring_standby.sp holds the ota and ring cells, with 20 fF on RO for div16 and outbuf. Three
stand-ins replace the rest of the loop:

- VREF, and VPRE on it, is VDD/2 behind the divider's 55 kΩ while EN_VI is high and 0 V after.
- IOTA is 0.3 µA while EN_VI is high.
- V_H follows V_CNTRL with the FVC's gain of about 2 per volt (VREF·|K_vco|/F) while the ring runs,
  so the OTA holds V_CNTRL at the lock voltage vc0 before HOLD, and it sits at VREF once PRE holds it.

The ring runs from 0.1 µs. HOLD rises at 8 µs, and one reference cycle (30.5 µs, DOWN_HOLD) later
EN_RING, EN_AMP and EN_VI fall together. A wake at N cycles from HOLD's rise raises EN_VI at N − 2,
EN_AMP at N − 1 and EN_RING at N, as rtl/sequencer.sv does after a RUN in STANDBY. HOLD stays high
through the wake, so the figure is the V_CNTRL that the ring restarts on before the OTA takes over.
The wake droop is V_CNTRL at HOLD's rise less its average 1 to 2 µs after EN_RING rises, and the
frequency shift compares the ring's frequency there with its frequency before HOLD. Every measure
starts from a sentinel and prints "droop check failed" if it is left unset, which fails the run.

The deck integrates with Gear. With trap, runs at ff and ss 125 °C stopped with a time step too small
at the OTA's floating input stack (xota.n1m), and the vref_div cell itself stopped one at its EN
inverter, which is why VREF is a stand-in.

## Results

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

## Budget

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

## Bound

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

## Sign-off row

The bench droop (`scripts/bench.py droop`) and the row wake_droop (at most 53 mV, signoff/nowvane.toml)
hold the bound in every sign-off run at 125 °C at tt, ss and ff. The bench measures the ring's tuning
as the model bench does, keeps the band that calibration keeps, starts from the ring's own V_CNTRL for
64 MHz at 125 °C, and runs benches/ring_standby.sp with SHORT_STANDBY + 2 floated cycles, read from
rtl/sequencer.sv. `signoff sim signoff/nowvane.toml droop --corner C --samples 0 --at temp=125`,
2026-12-23, beside a whole CI run:

| Corner | Band | Start V_CNTRL | Stop kick | Before EN_RING | Wake droop | Frequency shift | Minutes |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.710 V | +48.1 mV | +62.7 mV | −18.2 mV | −6.0% | 8.4 |
| ss | 0 | 0.664 V | +32.8 mV | +37.7 mV | −5.9 mV | −2.6% | 7.5 |
| ff | 2 | 0.777 V | +62.3 mV | +103.5 mV | −52.8 mV | −15.1% | 4.4 |

The start here is the free-running ring's V_CNTRL for 64 MHz, not the model case's lock point, so the
figures differ a little from the table above (ff: 52.8 against 52.3 mV). At ff the row's margin is
0.2 mV.

## Model figure

measure_standby() in scripts/blocks.py still runs the OTA-alone bench, which no longer shows the
standby behaviour. At tt from 0.631 V it gives −0.006, +0.012 and +13.2 mV/ms at −40, 27 and
125 °C, against −0.42, −27.7 and −246 mV/ms with the old switch (2026-12-23). The loaded wake
instead drifts upward at +78 to +99 mV/ms as a steady rate over the floated cycles at tt (−40 to
125 °C) and +284 mV/ms at ff 125 °C. The model (model/loop.py) droops V_CNTRL downward at the
magnitude of the rate, so both the sign and the size of its figure now differ from the loaded
deck. One loaded run takes about three minutes with the whole DOWN_HOLD cycle, which the budget of
about 8 minutes a model point can't carry three times. A run with the ring's DOWN_HOLD cut to 2 µs
is no stand-in, because it doubled the droop at tt 125 °C with the old switch.
