# Control logic

The control logic (rtl/, top nowvane_ctrl) runs on three clocks. The host's bus clock clk_bus runs
the register port, STATUS and two watchdogs, so a dead reference can still be reported. The
32.768 kHz reference clk_ref runs the sequencer, the calibration and the monitor's windows. CLK_DIV
(the ring over 16, about 4 MHz) runs only the window counter. Every crossing is a two-flop
synchroniser or a toggle handshake that carries a bundle of levels, and rst_n resets every domain
asynchronously and is released on each domain's own clock. clk_bus may run from 2 to 50 MHz; the
testbench runs it at 4 MHz.

All analog-side outputs (EN_VI, EN_AMP, PRESET, HOLD, EN_RING, EN_OUT, BAND, RNC, RNF, CS) come from
clk_ref flops. R_N is decoded one-hot: RN = 16k + j asserts RNC[k] and RNF[j].

## Registers

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0x0 | CTRL | [1:0] mode | 0 | 0 off, 1 standby, 2 run, 3 off |
| | | [4:2] command | 0 | 1 band, 2 TC trim at the first temperature, 3 TC trim at the second, 4 C_S; a nonzero write starts it, reads 0 |
| | | [11:8] limit | 6 | err_ref after 2^(limit + 6) clk_bus cycles without a clk_ref edge |
| 0x1 | BAND | [1:0] | 1 | ring band, 0 the fastest |
| 0x2 | RN | [7:0] | 128 | R_N code |
| 0x3 | CS | [6:0] | 64 | C_S code |
| 0x4 | STATUS | [2:0] state | 0 | 0 off, 1 start-up, 2 run, 3 stopping, 4 standby, 5 calibration, 6 waking |
| | | [3] settled | 0 | last 16-cycle count within 1,953 ± 9, in run |
| | | [4] out_of_range | 0 | last 16-cycle count beyond 1,953 ± 58, or no count, in run |
| | | [5] err_ref | 0 | no clk_ref edge within the CTRL limit |
| | | [6] err_range | 0 | the last command could not reach its target |
| | | [7] err_div | 0 | no CLK_DIV edge in 512 clk_bus cycles while the ring must run, or no count within two windows |
| | | [8] busy | 0 | a command is written, waiting or running |
| 0x5 | COUNT | [15:0] | 0 | CLK_DIV count of the last window (16, 32 or 256 reference cycles), saturating |

Other addresses read 0. STATUS and COUNT are read only. err_ref and the watchdog's err_div clear on
any CTRL write. err_range and a missing count clear when the next command starts, and a missing count
in run also clears at the next start from off. A command waits until the mode is run and the start-up
has finished. BAND, RN and CS written while busy are dropped by the logic, and the command's result
then overwrites them.

## Sequences

Each step takes one reference cycle. A CTRL write reaches the sequencer after two synchroniser cycles,
so from a write just after a clk_ref edge EN_VI rises within three reference cycles (91.6 µs) and EN_OUT
within six (183.1 µs).

| Mode change | Steps |
|---|---|
| off → run | EN_VI (PRESET high since off); EN_AMP; EN_RING with PRESET released; EN_OUT |
| run → standby | EN_OUT low; HOLD; EN_RING, EN_AMP and EN_VI low together |
| standby → run, after at most one reference cycle of standby | EN_VI; EN_AMP; EN_RING with HOLD released; EN_OUT |
| standby → run, after a longer standby | as off → run, through PRESET |
| any → off | EN_OUT low; everything low with PRESET high |

After a short standby the first 16-cycle window is checked. If it returns no count, or a count beyond
±30% (586 counts), the logic drops EN_OUT and starts again as off → run. A wake from off or a long
standby is not checked this way, so a ring that never starts there ends in err_div.

## Calibration

EN_OUT is low for the whole of every command, and the trial codes move only after it has fallen. At
the end the loop is closed for a reference cycle before EN_OUT rises again, as after EN_RING.

- Band (command 1): with PRESET high the logic counts 16 reference cycles on bands 3, 2, 1 and 0 and
  keeps the first (slowest) band whose count reaches 1,953, or band 0. err_range is set when no band
  measured came within ±30%.
- TC trim (commands 2 and 3, run by the host at 0 °C and then at 85 °C): the loop is closed and R_N
  steps through codes 0, 255, 36, 73, 109, 146, 182 and 219, each counted over 256 reference cycles.
  The first command stores the eight counts. The second turns them into slopes, and stops with
  err_range if codes 0 and 255 have slopes of one sign (or the first command was not run). It then
  keeps the code where the slope, interpolated linearly between the two measured codes that bracket
  zero, is smallest. Scores of 36- and 37-code segments are scaled to compare exactly.
- C_S (command 4): seven binary steps against 1,953 over 16 reference cycles give the largest code c
  that still counts at least 1,953; c and c + 1 are then counted over 32 reference cycles and the
  nearer kept. err_range is set when that count lies outside 3,906 ± 18 (1,953 ± 9).

A window that returns no count within twice its length ends the command with err_div and restores
the codes it started with. A mode change during a command aborts it and restores the codes, with no
flag.

## Testbench

`scripts/logic_bench.py bench` runs the reset test (tests/logic/reset_test.sv) and the cocotb cases
of tests/logic/ at tt, ss and ff, each closing the loop around the sampled model: cocotb reads the
logic's outputs once a reference cycle, steps the model every 6.1 µs and sets the period of a
CLK_DIV that Icarus generates in tests/logic/harness.sv. `scripts/logic_bench.py calibrate` runs the
calibration alone with one parameter set and writes the codes it finds. The planted logic fault is
tests/cases/fault_logic.patch.

## Register sequences for integrators

integration/nowvane_sequences.py holds the host-port sequences as data: cold start with stored codes,
the production calibration (band at 27 °C, the TC trim at 0 and 85 °C, C_S at 27 °C, then the codes to
store), run → standby → run, off, and reading STATUS. Each step is a write, a poll with its timeout, a
single expected read, a wait, a temperature to hold the part at, or a read to keep. `replay(steps,
port)` runs them on any port with write, read, wait_us and hold_temperature. The logic bench replays
them in the case register_sequences at tt, ss and ff against the RTL and the model.
