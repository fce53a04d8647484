# Control logic

The control logic starts the analog blocks in order, runs the calibration and watches the loop
against the reference. Its top module is nowvane_ctrl in rtl/, and it runs on three clocks:

- clk_bus, the host's bus clock, runs the register port, STATUS and two watchdogs, so a dead
  reference can still be reported. It may run from 2 to 50 MHz, and the testbench runs it at 4 MHz.
- clk_ref, the 32.768 kHz reference, runs the sequencer, the calibration and the monitor's windows.
- CLK_DIV, the ring divided by 16 (about 4 MHz), runs only the window counter.

Each crossing is a two-flop synchroniser or a toggle handshake that carries a bundle of levels.
The handshake from the register port into clk_ref (cdc_bundle with TO_REF set) takes its request
on the falling edge of clk_ref, which gives that flop half a reference cycle to settle, and loads
the bundle on the next rising edge. It sends nothing while the clk_ref side is in reset. rst_n
resets all domains asynchronously and is released on the clock of each domain.

All analog-side outputs (EN_VI, EN_AMP, PRESET, HOLD, EN_RING, EN_OUT, BAND, RNC, RNF, CS, RP) come
from clk_ref flops. We decode R_N one-hot, and code RN = 16k + j asserts RNC[k] and RNF[j].

## Ports

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk_bus | input | | host bus clock |
| clk_ref | input | | 32.768 kHz reference, both edges used |
| clk_div | input | | CLK_DIV from the ring |
| rst_n | input | | asynchronous reset, active low |
| addr[3:0] | input | clk_bus | register address |
| wdata[15:0] | input | clk_bus | write data |
| we | input | clk_bus | write strobe |
| rdata[15:0] | output | clk_bus | read data, combinational from addr |
| en_vi, en_amp, preset, hold, en_ring, en_out | output | clk_ref | sequence levels to the analog core |
| band[1:0] | output | clk_ref | ring band |
| rnc[15:0], rnf[15:0] | output | clk_ref | one-hot R_N taps, coarse and fine |
| cs[6:0] | output | clk_ref | C_S code |
| rp[4:0] | output | clk_ref | R_P fine trim code, a higher code giving a lower F |

## Registers

| Address | Register | Field | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CTRL | mode | [1:0] | 0 | 0 off, 1 standby, 2 run, 3 off |
| | | command | [4:2] | 0 | 1 band, 2 TC trim at the first temperature, 3 TC trim at the second, 4 C_S, 5 R_P. Writing 1 to 5 starts the command, and 6 and 7 are ignored. Reads 0. |
| | | limit | [11:8] | 6 | err_ref after 2^(limit + 6) clk_bus cycles without a clk_ref edge |
| 0x1 | BAND | band | [1:0] | 1 | ring band, 0 the fastest |
| 0x2 | RN | code | [7:0] | 128 | R_N code |
| 0x3 | CS | code | [6:0] | 64 | C_S code |
| 0x4 | STATUS | state | [2:0] | 0 | 0 off, 1 start-up, 2 run, 3 stopping, 4 standby (from the rise of HOLD), 5 calibration, 6 waking |
| | | settled | [3] | 0 | in run, the last 16-cycle count is within 1,953 ± 9 |
| | | out_of_range | [4] | 0 | in run, the last 16-cycle count is beyond 1,953 ± 58, or no count returned |
| | | err_ref | [5] | 0 | no clk_ref edge within the CTRL limit |
| | | err_range | [6] | 0 | the last command could not reach its target |
| | | err_div | [7] | 0 | no CLK_DIV edge for about 512 clk_bus cycles while the ring must run, or no count within two windows |
| | | busy | [8] | 0 | a command is written, waiting or running |
| 0x5 | COUNT | count | [15:0] | 0 | CLK_DIV count of the last window (16, 32, 128 or 256 reference cycles), saturating |
| 0x6 | RP | code | [4:0] | 16 | R_P fine trim code |

Other addresses read 0. STATUS and COUNT are read only. A command waits until the mode is run and
the start-up has finished.

STATUS takes its state from the status bundle, except that standby comes from a synchroniser of its
own and shows within two clk_bus cycles of HOLD's rise. The bundle can take three reference cycles to
carry a new state, nearly as long as the short wake leaves the host.

## Sequences

Each step takes one reference cycle. A CTRL write reaches the sequencer at the first rising
clk_ref edge after the falling edge that follows it. From a write just after a falling edge, EN_VI
therefore rises within one and a half reference cycles (45.8 µs) and EN_OUT within four and a half
(137.3 µs).

A write made while an earlier one is still crossing waits for that one's handshake, and then
reaches the sequencer one reference cycle after it. The cold start of integration/nowvane_sequences.py
writes BAND, RN, CS, RP and CTRL back to back, so its RUN crosses with the last three codes, and
EN_OUT rises within five and a half reference cycles (167.8 µs) of the RUN write. Writes made while
the clk_ref side is still in reset are held and cross together once it has left reset, on the
second rising clk_ref edge after rst_n rises. EN_OUT then rises within six reference cycles
(183.1 µs) of rst_n's rise, whenever in that time RUN was written. The codes always reach the
outputs no later than RUN, so the sequence starts on them.

| Mode change | Steps, one each reference cycle |
|---|---|
| Off to run | EN_VI (PRESET has been high since off), EN_AMP, EN_RING with PRESET released, EN_OUT |
| Run to standby | EN_OUT low, HOLD, then EN_RING, EN_AMP and EN_VI low together |
| Standby to run, RUN arriving within four reference cycles of HOLD's rise | EN_VI, EN_AMP, EN_RING with HOLD released, EN_OUT |
| Standby to run, RUN arriving later | as off to run, through PRESET |
| Any mode to off | EN_OUT low, then everything low with PRESET high |

The logic counts a standby in reference cycles from HOLD's rise, in DOWN_HOLD, to the cycle in which
RUN reaches the sequencer. V_CNTRL floats on C_F from HOLD's rise until HOLD falls, which is the
count plus WAKE_VI and WAKE_AMP. With the ring's load on V_CNTRL, the ring's stop lifts it, the
pass PMOS's gate current raises it further, and the restart pulls it back down (doc/droop.md). A
RUN that arrives within SHORT_STANDBY cycles (rtl/sequencer.sv, four) takes the short wake, so C_F
floats for at most SHORT_STANDBY + 2 cycles (six, 183 µs). The ring then restarts up to 53 mV off
the held value at ff 125 °C, the worst corner, and the loop is back within 0.5% 4.1 µs after
EN_RING. The first count in RUN is at most 1.12 counts off its settled value, inside the monitor's
±9 and far inside the ±30% of the wake check. The numbers in this section follow the bound.

A RUN reaches the sequencer in time for the short wake if it is written before the falling edge
three and a half reference cycles after HOLD's rise, and STATUS shows standby within two clk_bus
cycles of that rise. A host that polls STATUS every 5 µs and writes RUN within 95 µs of reading
standby therefore keeps V_CNTRL at any clk_ref phase. A RUN written 107 µs or more after that read
always restarts through PRESET, and between the two the clk_ref phase decides. A RUN that reaches
the sequencer in STOP_OUT, as one written just after STANDBY does, returns it to run without a
standby.

After a short standby we check the first 16-cycle window. If it returns no count, or a count beyond
±30% (586 counts), the logic drops EN_OUT and starts again as off to run. A wake from off or from a
long standby is not checked in this way, and a ring that never starts there ends in err_div.

## Calibration

EN_OUT is low for the whole of every command, and the trial codes move only after it has fallen. At
the end the loop is closed for one reference cycle before EN_OUT rises again, as it is after EN_RING
in a start. Each trial code is given three reference cycles to settle before its window opens.

- Band (command 1). With PRESET high, the logic counts 16 reference cycles on bands 3, 2, 1 and 0 in
  turn. We keep the first band whose count reaches 1,953, which is the slowest that does, or band 0
  if none does. err_range is set when no band measured came within ±30%.
- TC trim (commands 2 and 3). The host runs it at 0 °C and then at 85 °C. The loop is closed, and
  R_N steps through codes 0, 255, 36, 73, 109, 146, 182 and 219, each counted over 256 reference
  cycles. The first command stores the eight counts. The second turns them into slopes and stops
  with err_range if codes 0 and 255 have slopes of one sign, or if the first command was not run.
  Otherwise it keeps the code where the slope, interpolated linearly between the two measured codes
  that bracket zero, is smallest. Scores of 36- and 37-code segments are scaled so that they compare
  exactly.
- C_S (command 4). R_P is set to its mid code 16 first, so that the R_P search has its whole range
  either side. Seven binary steps against 1,953 over 16 reference cycles give the largest code c
  that still counts at least 1,953. Codes c and c + 1 are then counted over 32 reference cycles, and
  the nearer is kept. err_range is set when that count lies outside 3,906 ± 18 (1,953 ± 9).
- R_P (command 5), at 27 °C after C_S. The 16-cycle count resolves 0.051%, more than the R_P step
  of about 0.04%, so the search counts longer windows. Five binary steps against 15,625 over 128
  reference cycles (64 ppm a count) give the largest code c that still counts at least 15,625,
  which is 64 MHz. Codes c and c + 1 are then counted over 256 reference cycles (32 ppm a count),
  and the nearer to 31,250 is kept. When that count lies outside 31,250 ± 31 (±0.1%), the target is
  beyond the trim's range, err_range is set and R_P returns to the code it had before the command.
  The command takes about 1,210 reference cycles (37 ms).

## Errors, aborts and writes during a command

A window that returns no count within twice its length ends the command with err_div, and the codes
it started with are restored. A mode change during a command aborts it and restores the codes
without setting a flag. In both cases the restored codes are sent back to BAND, RN, CS and RP, as a
result is. A standby entered during a command aborts it in the same way, and the command does not
resume after the wake.

err_ref and the watchdog's err_div clear on any CTRL write. err_range, and a missing count during a
command, clear when the next command starts. A missing count in run clears at the next start from off.

The CLK_DIV watchdog counts clk_bus cycles against a signal that toggles every eighth CLK_DIV cycle,
so its 512-cycle limit holds to within one 64-cycle tick.

BAND, RN, CS and RP written while a command runs are dropped by the logic, and the result of the command,
or the codes restored by an abort, then overwrite them. BUSY clears no earlier than these codes
reach the registers, so a host that waits for BUSY to clear reads the codes that the outputs carry.
While a command still waits for run, such writes are applied and the command starts from them.

Command 3 works on the counts of the last command 2 that ran to its end, and the slopes it stores
replace them. Command 3 repeated, or run after a command 2 that did not finish, therefore stops at
once with err_range and leaves R_N as it was, as it does when no command 2 has run.

An off or standby that reaches the sequencer during a start or a wake keeps EN_OUT low. Off ends
the sequence at once if EN_RING has not yet risen, and otherwise after one cycle with EN_OUT low, as
from run. Standby lets the sequence reach EN_RING and then goes down as from run, so the part ends
in standby whichever step the write found.

## Testbench

`scripts/logic_bench.py bench` runs the reset test (tests/logic/reset_test.sv) and then the cocotb
cases of tests/logic/ at tt, ss and ff. Each case closes the loop around the sampled model. cocotb
reads the outputs of the logic once a reference cycle and steps the model every 6.1 µs. With each
step it gives tests/logic/harness.sv the period of the model's last FVC step and the start of its
next one, and Icarus raises CLK_DIV on that grid, so that a window counts the model's own FVC
periods (F120).

A long standby is made cheap in three ways:

- While EN_VI, EN_AMP and EN_RING are all low, nothing runs at the FVC rate. The model then takes
  the whole interval as one exact step, and cocotb sleeps for up to 64 reference cycles, or until
  the harness reports that an output of the logic has moved.
- The harness compares the codes and enables with their values at the start of a watched interval
  on every clk_ref cycle, in Verilog, so no Python runs once a cycle.
- The retention case stops clk_bus between the first and the last 5 ms of each one-second standby,
  as a sleeping host can, because Icarus takes about 35 s for a second of the 4 MHz bus clock.
  clk_ref runs throughout.

The retention case (standby_retention) calibrates the part and then holds it in standby twice for
one second of clk_ref time with the host port idle, first at 27 °C and then with the model's die
moved from 27 to 85 °C half way through. Each standby ends with RUN written at the worst clk_ref
phase. The case checks the following:

- every code and enable holds on every cycle of the standby, and the registers read back unchanged
- no command runs and no code moves after the wake
- CLK_OUT runs within 0.5% of its final frequency from EN_OUT's rise, and the wake reaches 0.5%
  within 200 µs of the write
- the first count after the wake is settled at 27 °C, and at 85 °C the frequency and the count lie
  within the TC limit of 60 ppm/°C (0.35%) of those before the standby

The enable cases write RUN at the worst clk_ref phase, just after a falling edge. The case
cold_start_enable replays cold_start of integration/nowvane_sequences.py as shipped, over the reset
codes, at eight clk_ref phases an eighth of a cycle apart, and again with rst_n rising at each of
those phases and the first write 2 µs later. Its worst enable time over tt, ss and ff is the
figure of row cold_start_enable, and each case fails above 200 µs.

`scripts/logic_bench.py calibrate` runs the calibration alone with one parameter set and writes the
codes it finds, with the worst enable time of RUN written alone and of the two cold starts. That
worst is the model bench's t_enable_us. The planted logic fault is tests/cases/fault_logic.patch.

## Register sequences for integrators

integration/nowvane_sequences.py holds the host-port sequences as data:

- cold start with stored codes
- the production calibration (band at 27 °C, the TC trim at 0 and 85 °C, C_S and R_P at 27 °C,
  then the codes to store)
- run to standby and back to run
- off
- reading STATUS

Each step is a write, a poll with its timeout, a single expected read, a wait, a temperature to
hold the part at, or a read to keep. `replay(steps, port)` runs the steps on any port that has
write, read, wait_us and hold_temperature. The logic bench replays them in the case
register_sequences at tt, ss and ff, against the RTL and the model.
