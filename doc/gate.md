# Output clock gate

CLK_OUT is the ring's RO gated by EN_OUT, which the logic drives from clk_ref and which is therefore
asynchronous to the ring (finding D15). outbuf brings EN into the ring's domain with two flops on
IN's falling edge. Every latch in them holds by clocked feedback, so none rests on a keeper that its
input must overpower. The second flop's slave is the gating latch: it is open only while IN is low,
so the NAND's enable changes only between pulses, and a pulse in progress is never shortened or
lengthened. A slow clear holds the enable low once EN has been low for a few hundred nanoseconds,
so flops left high by power-up, or by an asynchronous reset that stops the ring with them set,
cannot pass the ring's first pulses when it starts again.

## Timing

| Figure | Value | Note |
|---|---|---|
| First CLK_OUT pulse after EN_OUT rises | rises 1.46 to 2.49 periods later | depends on EN_OUT's phase |
| Last CLK_OUT pulse after EN_OUT falls | ends 1.02 to 2.02 periods later | depends on EN_OUT's phase |
| First flop's sampling edge | 48 to 164 ps after IN's half-VDD fall | ff to ss, both edges of EN |
| Slow clear after EN_OUT falls | 203 ns (ff), 295 ns (tt), 471 ns (ss) | CLR at half VDD |
| Slow clear after EN_OUT rises | 0.33 to 0.57 ns | ff to ss |
| Added supply current at 64 MHz | 1.6 to 1.9 µA | 2.1 µW at tt, from benches/outbuf.sp |

The sequencer keeps EN_RING running for at least one reference cycle (30.5 µs) either side of
every edge of EN_OUT (rtl/sequencer.sv: EN_OUT rises only on entering RUN from UP_RING, WAKE_RING
or STOP_OUT, and falls only on leaving RUN for STOP_OUT or CAL, all of which hold EN_RING). Two
or three ring periods of latency are therefore always served by a running ring. Only an
asynchronous reset drops EN_RING and EN_OUT together, and the slow clear covers the start after it.

## Verification

The gate bench (`scripts/bench.py gate`) runs at V_CNTRL 0.3 and 0.632 V, the ends of the restart
and stop benches. It records the ring's RO with div16 and outbuf loading it (benches/gate_ring.sp)
and replays 16 settled periods of it, one whole cycle of div16's load, into outbuf from a PWL
source. Every run therefore sees exactly the same clock. benches/gate_search.sp finds each edge's
sampling time, where the first flop's outcome changes, by a coarse search over one period and a
bisection. benches/gate_sweep.sp then steps EN_OUT's rise and fall together in 0.2 ps steps across
±10 ps of those times, one rise and one fall every four periods in a single run. The first 16 cycles,
with EN high, give each replayed cycle's whole pulse. Each pulse of the sweep is divided by the
whole pulse of its own cycle, and OUT between pulses is checked for runts.

Results of `signoff sim signoff/nowvane.toml gate --corner C --samples 0` on 2026-12-23, cells from
their schematics, 101 points at each V_CNTRL. The minutes are wall time with the two V_CNTRL points
run at once, while another session's loop bench shared the machine.

| Corner | Shortest pulse | Longest pulse | Highest OUT between pulses | tau, rise / fall of EN | Minutes, core-minutes |
|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 99.995% | 100.00% | 0.27 mV | 29.6 / 26.2 ps (0.3 V), 25.6 / 19.6 ps (0.632 V) | 2.2, 3.9 |
| ss, 125 °C, 1.14 V | 99.995% | 100.00% | 0.23 mV | 47.3 / 42.5 ps, 33.0 / 43.3 ps | 2.5, 4.3 |
| ff, −40 °C, 1.26 V | 99.990% | 100.01% | 0.31 mV | 17.7 / 15.9 ps, 19.4 / 14.4 ps | 1.8, 3.2 |

The row gate_pulse holds the share farthest from 100% between 98 and 102% at every corner. The
stop bench, whose EN_OUT rises 50 to 66 ns after EN_RING, now reads its first pulse once the ring
has recovered: at tt the last pulse is 100.00% and the first 100.02 to 100.05% of a whole one
(`signoff sim signoff/nowvane.toml stop --corner tt --samples 0`, 2026-12-23). Its window after
EN_OUT's rise is 80 ns, for the synchroniser's latency. benches/outbuf_restart.sp, with the ring
itself at 16 phases and both V_CNTRL ends, gives first pulses of 99.98 to 100.02% and last pulses
of at least 99.99% at tt (`scripts/spice_run.py benches/outbuf_restart.sp --corner tt`, 2026-12-23).

## Time between cut pulses

A pulse can be cut only if the first flop is still unresolved when the second flop samples it one
period later, and the second flop's slave then stays unresolved through the low half that
follows. We bound the rate by the first condition alone. q1's delay from IN's fall, against EN's
distance d from the sampling edge, follows t = a − tau·ln(d) near the edge. A change of EN_OUT
at a uniform phase of the period T leaves the flop unresolved after the time t_r = T plus the
sampling edge's offset with probability 2·exp((a − t_r)/tau)/T, so at a rate f of EN_OUT changes
the mean time between cut pulses is T/(2·f·exp((a − t_r)/tau)).

The bench fits tau and a on each edge of EN over d = 1e-11 to 1e-13 s (five half-decades; nearer
the edge the solver's noise on its position shows, failure note F101) and takes the slower edge.
At one EN_OUT change a millisecond, the mean time between cut pulses is more than 10^86 years at
every corner and V_CNTRL (ss, 0.3 V, tau 47 ps, T = 10.5 ns), and more than 10^200 years at
V_CNTRL 0.632 V, near lock. The fit spans only the first 150 to 300 ps of the resolution, where
the slope may still be rising toward its asymptote. Doubling tau beyond the fitted range still
leaves more than 10^40 years at every corner.

Runs: `signoff sim signoff/nowvane.toml gate --corner tt --samples 0 --out /tmp/h_gate/gate_tt`
(and ss, ff), 2026-12-23.
