# The IP as a SystemVerilog model

An integrator simulates Nowvane in the SoC's own testbench with `nowvane_ip`, which places the
synthesisable control logic (`nowvane_ctrl`, rtl/) around `nowvane_analog`, a real-valued model of
the analog macro (rtl/model/). The macro's model has the ports of the analog top in
spice/nowvane.spice and follows the sampled loop of model/loop.py step by step, one update a FVC
period, with the parameter sets that the loop model fits at tt, ss and ff.

## Instantiation

Compile rtl/*.sv, rtl/model/nowvane_analog.sv and rtl/model/nowvane_ip.sv, with rtl/model on the
include path for nowvane_params.svh. Icarus needs `-g2012`, Verilator `--binary --timing`.

| Port | Direction | Meaning |
|---|---|---|
| clk_bus | in | host bus clock |
| clk_ref | in | 32.768 kHz reference |
| rst_n | in | asynchronous reset, active low |
| addr[3:0], wdata[15:0], we | in | host port, registers as in the datasheet |
| rdata[15:0] | out | host port read data |
| CLK_OUT | out | the 64 MHz clock, whole pulses only |

| Parameter | Default | Meaning |
|---|---|---|
| CORNER | "tt" | parameter set, tt, ss or ff (`+nowvane_corner=NAME` overrides it) |
| TEMP_C | 27.0 | die temperature at time 0 |
| JITTER | 0 | seeded white period jitter at the datasheet's estimate; off by default |
| JITTER_SEED | 1 | seed of the jitter |

Temperature and supply are the real variables `analog.temp_c` and `analog.vdd_v` inside the top,
and a testbench may move either during a run. The model stops the simulation with `$fatal` for an
unknown corner, a temperature outside −40 to 125 °C, a supply outside 1.14 to 1.26 V, and for R_N
codes that are not one-hot or unknown codes while EN_VI is high.

## What it models

- The balance law in the codes, temperature and supply, and the ring's tuning curve of each band,
  both as fitted.
- The FVC-rate update of V_CNTRL through the OTA with its finite gain, the FVC's memory a, the
  sample phase and the loop's delay.
- PRESET and its release kick, HOLD, the V-I converter's start time, the held V_CNTRL's drift in
  standby, and the ring's stop and restart steps.
- EN_OUT's gate with its two flops on the ring, so that CLK_OUT carries whole pulses only.

It leaves out phase noise (unless JITTER is set, and then the jitter is white, with no wander),
supply ripple and the ring's start phase, because the first pulse comes exactly two ring periods
after EN_OUT rises.

The parameters come from tests/cases/model_{tt,ss,ff}.json through scripts/sv_params.py, which
writes rtl/model/nowvane_params.svh (`make sv-params`; `make cases` runs it after the fits).

## Checks

tests/sv/run.py (`make sv`, bench sv_model of the sign-off, row sv_model_failures) replays the
register sequences of integration/nowvane_sequences.py on nowvane_ip under Icarus and Verilator,
and the same scripts on the cocotb bench around the Python model with the same RTL and parameter
set. Every case compares the mean CLK_OUT period (within 0.05%), STATUS bits 8 to 0 and the outcome
of every poll and expect. It also checks that the committed parameter header is the generator's
output.

| Case | Also compared |
|---|---|
| calibration (production calibration) | band, R_N, C_S and R_P codes |
| cold_start (RUN written at the worst clk_ref phase) | enable time, within one reference cycle, and an rms period deviation of at most 1 fs |
| standby_short, standby_restart | |
| standby_27_to_85 (temperature moved during standby) | |
| off | no CLK_OUT |
| ref_absent | err_ref |
| cs_search_band_3, rp_beyond_range | the searched code and the flags |
| jitter (JITTER on, seed 5, 50 µs from SETTLED) | rms period deviation, within 5% of the corner's jitter over at least 3,000 periods |

In `signoff sim signoff/nowvane.toml sv_model --corner tt` on commit d7b145a, 2026-12-25, all 60
comparisons agreed, with sv_failures 0 and no listed miss (7.4 minutes and 12.3 CPU minutes on its
2 threads, beside the logic bench and the flow). The calibration ends on band 1, R_N 140, C_S 50,
R_P 19 at tt, on 0, 114, 22, 14 at ss and on 2, 180, 87, 14 at ff on both sides. At ss the faster
CTRL crossing of F123 moved the commands' windows against the model's FVC steps, and R_N and R_P
from 113 and 16 by one and two codes, each within its search's tolerance. The fault
fault_sv_model turns the sign of the OTA's input in the V_CNTRL update, and in the CI run of
7160647 the bench read 54 failures on a copy with it. In that run the bench itself read 0 failures
and no listed miss, in 4.5 minutes and 6.7 CPU minutes beside the other benches.

The jitter case runs a second build of the testbench, with JITTER and JITTER_SEED set on
`nowvane_tb`, which passes them to the top. Its 50 µs window holds about 3,200 CLK_OUT periods.
The rms of N white periods has a relative standard error near 1/√(2N), 1.3% at 3,000, so the limit
is about four of them. The Python model has no jitter, and the mean period is compared with it as
in the other cases. With JITTER off the model's ring period changes only at FVC steps, so once the
loop has settled the spread in `cold_start` is below the 1 fs time step.

The case added 1.1 CPU minutes to the bench (`build/venv/bin/python tests/sv/run.py` from an empty
build folder, 7.17 on commit 1908605 against 6.11 on 8a6d2eb), most of it the second Verilator
build (19 s) and the three reference runs. In `signoff sim signoff/nowvane.toml sv_model --corner
tt` on dddb7a9, with the jitter of the CI run of 83075d8 and nothing else running, the jitter case
read:

| Corner | Datasheet (ps) | Icarus (ps) | Verilator (ps) | Mean period against Python (Icarus, Verilator) |
|---|---|---|---|---|
| tt | 8.49 | 8.699 | 8.748 | −0.0003%, −0.0019% |
| ss | 10.79 | 11.055 | 11.120 | −0.0004%, −0.0024% |
| ff | 6.96 | 7.130 | 7.176 | −0.0003%, −0.0015% |

Every corner reads 2.5% high under Icarus and 3.0% under Verilator because the seed gives the same
normal draws at each corner, scaled by its jitter, so the three rows are one sample. Seeds 1 and 2
gave 9.386 and 9.452 ps at tt under Icarus against 9.37 ps, on commit 1908605 before the jitter
was updated. The spread in `cold_start` read 0.000 ps at every corner under both simulators.

The `cold_start` case writes the codes just after reset and RUN just after the next falling clk_ref
edge, so they cross together once the clk_ref side leaves reset. Its enable time read 137.003 µs
under both simulators and 136.973 µs in the Python model at tt, ss and ff, within the four and a
half reference cycles (137.3 µs) of a RUN that crosses alone. The cold start as the sequence writes
it, with RUN back to back after the codes, is timed at every clk_ref phase by the logic bench's row
cold_start_enable (doc/logic.md).

## Cold-start plot

doc/plots/cold_start.png shows the IP's model started from reset at tt, ss and ff. It was drawn by
`build/venv/bin/python scripts/plots.py cold_start` on commit d7b145a, 2026-12-25, under Verilator,
with the model's `+nowvane_trace=FILE` and the testbench's `+state_log=FILE`, both off by default.
In the first start, the production calibration of tests/sv/run.py runs the band search, TC at 0
and 85 °C, C_S and R_P, and EN_OUT rises for the last time 180.02, 180.76 and 179.29 ms after the
RUN write at tt, ss and ff. The calibration ends on band 1, R_N 140, C_S 50, R_P 19 at tt, on 0,
114, 22, 14 at ss and on 2, 180, 87, 14 at ff, and the settle count then reads 1953, 1954 and 1953
at 180.66, 181.40 and 179.93 ms. On those codes the bench's cold_start case raises EN_OUT 137.0 µs
after the RUN write at every corner, and the 16-cycle window that follows reads 1953 (1954 at ss)
and sets SETTLED 777.8 µs after the write.

## Speed

CPU to simulate 1 ms of the IP at 64 MHz with CLK_OUT running, from a cold start and 10 ms of run
less the cold start alone, each timed with `/usr/bin/time -f %U+%S` while one other core ran the
fault's simulations, 2026-12-24:

| Simulator | CPU per simulated ms |
|---|---|
| Icarus (`vvp -n`) | 0.40 s |
| Verilator (`--binary --timing`) | 0.11 s, after an 11 s build |
| cocotb bench around the Python model (Icarus) | 0.06 s, with no CLK_OUT edges |

The cocotb bench was timed at tt on the reference side of tests/sv/run.py as of commit 8a6d2eb
(`run.py --reference-one` on the script of a cold start with the tt codes, with and without
`wait 10000`), 2026-12-24. Other Icarus and Verilator simulations used up to two other cores at the
time. The cold start alone took 5.9 to 7.2 s over seven runs, a spread larger than the 10 ms of run,
so the seven differences (−0.28 to 1.07 s, mean 0.39 s) do not give the rate. The row comes from
three runs with `wait 100000`, which took 5.4 to 7.6 s (mean 6.4 s) more than the cold start of the
same round. The bench makes no CLK_OUT edges. Its Python model steps five times a reference cycle
and the harness makes CLK_DIV from the model's frequency, so its speed says nothing about a 64 MHz
clock in a SoC testbench.
