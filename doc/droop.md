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

Runs of 2026-12-23, one corner each:

    python3 scripts/spice_run.py benches/ring_standby.sp --corner C --temp T -D vc0=V -D b0=B0 -D b1=B1 -D nwake=N

vc0 and the band are the lock point of the model cases (tests/cases/model_C.json) at that
temperature: tt band 1, ss band 0, ff band 2. The standalone corners carry their own supply and
passives (tt 1.2 V typical, ss 1.14 V wcs, ff 1.26 V bcs).

| Corner | Temperature | N | V_CNTRL at HOLD | Stop kick | Stopped leak | Before EN_RING | VRING before EN_RING | Wake droop | Frequency shift |
|---|---|---|---|---|---|---|---|---|---|
| tt | 125 °C | 4 | 0.710 V | +46.9 mV |  | +24.6 mV | 0.050 V | 29.5 mV | +9.8% |
| tt | 125 °C | 5 | 0.710 V | +46.9 mV |  | −3.8 mV | 0.050 V | 65.4 mV | +21.4% |
| tt | 125 °C | 8 | 0.710 V | +47.0 mV | −920 mV/ms | −77.8 mV | 0.050 V | 160.6 mV | +51.0% |
| ss | 125 °C | 4 | 0.663 V | +32.5 mV |  | +28.1 mV | 0.059 V | 5.8 mV | +2.3% |
| ff | 125 °C | 4 | 0.778 V | +58.2 mV |  | −12.5 mV | 0.064 V | 97.5 mV | +26.7% |
| ff | 125 °C | 8 | 0.777 V | +58.3 mV | −2304 mV/ms | −189.8 mV | 0.064 V | 334.4 mV | +84.4% |
| tt | 27 °C | 8 | 0.631 V | +52.4 mV | 61 mV/ms | +67.1 mV | 0.477 V | −18.7 mV | −6.7% |

N counts the cycles from HOLD's rise to EN_RING's. The stop kick is the rise of V_CNTRL within 1 µs
of EN_RING's fall, the stopped leak is the slope from cycle 2 to cycle 5 (while EN_VI is still low),
and "before EN_RING" is V_CNTRL's change from HOLD's rise to 0.1 µs before the wake. A positive wake
droop starts the ring fast. The runs at N = 4 and 5 were made before V_H was tied to VREF from
HOLD's rise. V_H reaches only the OTA's open output, and in a −40 °C run that change moved the wake
droop by 1 mV.

Three effects make the wake droop, and the OTA-alone bench (benches/ota_standby.sp) has none of
them in its figure:

- Near lock at 125 °C the PRESET switch leaks C_F toward VPRE, which is 0 V in standby. The OTA alone
  at ff 125 °C, started at 0.78 V, falls at 5.6 V/ms, and at +20 mV/ms with that switch taken out.
  The HOLD switches add nothing measurable. The OTA-alone bench's 250 mV/ms at 125 °C is the average
  from 0.1 to 2 ms of a discharge that is over before 1 ms. From 0.65 V at tt it falls 147 mV in the
  first 100 µs.
- The stop lifts V_CNTRL by 33 to 58 mV as the pass PMOS's drain rises to VDD.
- VRING leaks from about 0.53 V to 0.05 to 0.06 V within four cycles at 125 °C, so the restart
  charges an empty decap and pulls V_CNTRL down by 34 to 85 mV, more than the stop lifted it.

At 27 °C the ring's gate current outweighs the switch's leak. V_CNTRL rises by 61 mV/ms after the
stop, VRING keeps 0.48 V, and the eight-cycle wake restarts 18.7 mV high, 6.7% slow. The tt −40 °C
run at N = 8 was not made.

EN_VI's rise two cycles before the wake brings VPRE back to VDD/2, and the switch then pulls V_CNTRL
up toward it. At ff V_CNTRL climbs back by 15 to 57 mV a cycle in WAKE_VI and WAKE_AMP.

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

The sequence floats C_F for at least four cycles. HOLD rises in DOWN_HOLD, STANDBY follows, and the
earliest RUN goes through WAKE_VI and WAKE_AMP to WAKE_RING, where HOLD falls. A RUN taken c cycles
after HOLD's rise floats C_F for c + 2 cycles, and the sequencer as it stands (SHORT_STANDBY = 5)
floats it for up to eight.

| Corner, 125 °C | Floated cycles within 53 mV | Figures |
|---|---|---|
| tt | 4 | 29.5 mV at 4, 65.4 mV at 5 |
| ss | at least 4 | 5.8 mV at 4 |
| ff | none | 97.5 mV at 4 |

The worst case, ff at 125 °C, leaves no bound. Even the shortest wake starts 97.5 mV low and 27%
fast, inside the check's ±30% but outside the budget. At tt the bound is four floated cycles, which
means a RUN taken at the first STANDBY edge (SHORT_STANDBY = 1 on the present count). Review finding
D9 found that edge out of reach from the register port. A short wake that keeps 53 mV at every
corner therefore needs the leak and the restart drop cut in the circuit first (F97). Note that the
PRESET start lies 95 to 149 mV below lock at 125 °C, so at ff a wake through PRESET does not start
nearer lock than the four-cycle wake.

## Model figure

measure_standby() in scripts/blocks.py still runs the OTA-alone bench, and we left it so. It should
move to the loaded deck only after two changes outside it. The model (model/loop.py) droops V_CNTRL
downward at the magnitude of the rate, while the loaded wake at 27 and −40 °C ends 11 to 12 mV
above V_CNTRL at HOLD's rise. And one loaded run takes 3 to 5 minutes with the whole DOWN_HOLD
cycle, three of them a point, which the budget of about 8 minutes a model point can't carry. A run
with the ring's DOWN_HOLD cut to 2 µs is no stand-in, because it doubled the droop at tt 125 °C
(62.5 against 29.5 mV).

As a steady rate over four floated cycles, the loaded wake at tt gives −242 mV/ms at 125 °C (the
29.5 mV above), against −246 mV/ms in the model case now. At 27 and −40 °C the 2 µs runs give +98
and +94 mV/ms, against −27.7 and −0.4 mV/ms. Those runs called the function, changed to run this
deck at N = 4 with HOLD at 4 µs and DOWN_HOLD cut to 2 µs, on the tt model case's ring tuning
(2026-12-23). That version was not kept.
