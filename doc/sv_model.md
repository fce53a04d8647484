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
| cold_start (RUN written at the worst clk_ref phase) | enable time, within one reference cycle |
| standby_short, standby_restart | |
| standby_27_to_85 (temperature moved during standby) | |
| off | no CLK_OUT |
| ref_absent | err_ref |
| cs_search_band_3, rp_beyond_range | the searched code and the flags |

In `signoff sim signoff/nowvane.toml sv_model --corner tt` on the tree of commit e18d13a,
2026-12-24, 52 of the 54 comparisons agreed and sv_failures read 0. The two others are the ss
calibration under both simulators, which ends on R_N 113 and R_P 16 against the Python model's 114
and 14 with periods 0.0175% apart. They are listed misses (tests/sv/listed_misses.txt, F120),
counted apart and open in signoff/pending. The fault fault_sv_model turns the sign of the OTA's
input in the V_CNTRL update, and on a copy with it the bench read 16 failures at tt.

The enable time of `cold_start` as the sequence writes it is 274 µs on both sides, because the code
writes come just before RUN. The datasheet's 183 µs is taken with the codes written earlier.

## Speed

CPU to simulate 1 ms of the IP at 64 MHz with CLK_OUT running, from a cold start and 10 ms of run
less the cold start alone, each timed with `/usr/bin/time -f %U+%S` while one other core ran the
fault's simulations, 2026-12-24:

| Simulator | CPU per simulated ms |
|---|---|
| Icarus (`vvp -n`) | 0.40 s |
| Verilator (`--binary --timing`) | 0.11 s, after an 11 s build |

The cocotb bench's time for the same sequence was not measured.
