# Calibration and mode logic

tolzq_logic is the slice's logic on clk_word (1 GHz at full rate, 500 MHz at half rate), rising
edge, with rst_ni as an asynchronous active-low reset. It holds the three calibration loops, the
read path from rx_deser2 to rd_word, the mode sequencer and the register block:

| Module | File | Does |
|---|---|---|
| sequencer | rtl/sequencer.sv | power-up order, idle and wake, time-outs, status |
| regs | rtl/regs.sv | register port, driver settings, control, override writes into the loops |
| zq_cal | rtl/zq_cal.sv | flip taps, full ZQ search, fast update, zq_error |
| duty_loop | rtl/duty_loop.sv | the three DQS phase codes, duty_error |
| read_train | rtl/read_train.sv | gate position, word alignment and strobe delay per rate, read_error |
| prbs7 | rtl/prbs7.sv | PRBS7 generator and checker for the delay window |
| read_fifo, deser4to8 | rtl/read_fifo.sv, rtl/deser4to8.sv | nibbles from the clk_rd domain into rd_word |

Every code lives in the flip-flops of its own loop and is cleared only by rst_ni. The top adds
the comparator multiplexer, the read gate, the write word register and the driver enable.
ser8to4 is not part of tolzq_logic because it runs on clk_ser in the transistor lane.

## Sequencer

The state is 4 bits wide and is read in status[7:4].

| Code | State | Entered | Leaves when | Time-out (word clocks) | On time-out goes to |
|---|---|---|---|---|---|
| 0 | `RESET` | rst_ni, control.start | rate_half is 0 and no loop is busy | ResetTimeout (4096) | `ZQ_FULL` |
| 1 | `ZQ_FULL` | from RESET, zq_cal full_i pulse | zq_cal done | ZqTimeout (4096) | `DUTY` |
| 2 | `DUTY` | duty_loop start_i pulse | duty_loop done | DutyTimeout (65536) | `READ_TRAIN` full |
| 3 | `READ_TRAIN` full | read_train start_i pulse at full rate | read_train done | TrainTimeout (65536) | `RATE_CHANGE` half |
| 4 | `RATE_CHANGE` half | rate_request set | rate_half is 1 | RateTimeout (4096) | `RATE_CHANGE` full, half rate untrained |
| 5 | `READ_TRAIN` half | read_train start_i pulse at half rate | read_train done | TrainTimeout (65536) | `RATE_CHANGE` full |
| 6 | `RATE_CHANGE` full | rate_request cleared | rate_half is 0 | RateTimeout (4096) | `ACTIVE` |
| 7 | `ACTIVE` | train_done set on the first entry | idle, or a change of rate_half | none | |
| 8 | `IDLE` | idle high in ACTIVE | idle low | none | |
| 9 | `WAKE` | from IDLE, or a rate change in ACTIVE | the zq_cal round is done | WakeTimeout (24) | `ACTIVE` |

Codes 10 to 15 are unused and return to RESET. The time-outs are parameters of the sequencer
and of tolzq_logic, and the timer holds up to 262143 clocks. A time-out sets status.timeout, which stays set until rst_ni or control.start. The loop that
timed out is not stopped and keeps the codes it has, which are its previous values unless it
has already written new ones. The loops end on their own in a bounded number of clocks, so a
time-out in ZQ_FULL, DUTY or READ_TRAIN means a loop that has hung, and the time-outs there are
set far above the loops' own run times. The two RATE_CHANGE time-outs cover a controller that
does not follow rate_request. In that case the half rate keeps its previous delay, gate and
alignment (reset values after power-up), and a later read at half rate will fail.

rate_request (status[0]) is 1 in RATE_CHANGE half and READ_TRAIN half and 0 in every other state.
The controller must set rate_half to it during power-up. The sequencer waits for rate_half to match
before training, so each rate is trained with its own clocks. RESET waits for full rate as well,
because the duty loop runs at full rate.

control.start moves any state to RESET at the next clock and clears status.timeout and
status.train_done. RESET then waits until zq_cal, duty_loop and read_train are idle before it
starts the full search again. zq_cal clears zq_error when a full search starts.

### Idle, wake and rate change

In IDLE the driver is released (tx_en low), the read gate is held shut and the fast update stops.
Every code is kept. Leaving IDLE, or a change of rate_half in ACTIVE, goes to WAKE. WAKE waits
until zq_cal has finished the check that was running when the fast update stopped, then sends one
round_i pulse, and returns to ACTIVE when zq_cal reports the round done. A wake or a rate change
never enters ZQ_FULL or READ_TRAIN. read_train gives the stored delay, gate and alignment of the
rate that rate_half selects, so nothing is loaded on a rate change.

A rate change while idle is taken by the wake that follows. The controller should wait for
status.state to read ACTIVE (7) before it writes. Reads are accepted in WAKE already, since the
read path does not depend on the ZQ round.

While control.override is set, the fast update is stopped and a wake or rate change returns to
ACTIVE with no round, so written ZQ codes stay as written.

## Comparator sharing

zq_cal and duty_loop share the comparator. duty_loop owns it while its busy_o is high, and
zq_cal at every other time. The multiplexer switches bridge_tap, cmp_sel and cmp_chop, and both
loops see every decision on cmp_dec. The two loops never run together. The duty loop runs only in
DUTY, and the fast update (update_i) runs only in ACTIVE, gated off while duty_loop is busy.
duty_loop finds the flip tap of each pattern's average itself, in one chop phase for a pattern
and its mirror, so the comparator's offset drops out of their difference. zq_cal's flip taps only
choose that phase (the one whose vmid flip tap lies nearer tap 16).

## The loops

- zq_cal measures the flip tap of each chop phase with vmid on the comparator at power-up, then
  runs a 4-bit binary search on the pull-up code (sel zq) and on the pull-down code (sel zqd,
  pull-up replica at the found code). Each search ends with the next code checked one tap off
  centre, and an end code is checked once more before zq_error is raised. In ACTIVE the fast
  update checks the current and the next code against the flip taps moved one tap, in alternate
  chop phases. Two consecutive checks of opposite chop are read together (below only if both
  phases read below), and a code steps by one only when both comparisons of that reading point
  the same way, so a settled code never dithers and equals the full search's result. A
  pull-down step waits for a pull-up check that reads settled, so that the pull-down does not
  step and then step back once the pull-up moves. A node beyond an end tap means an open or shorted
  reference: zq_error is set and the codes are frozen at their last good values.
- duty_loop sets phase_code2 on 00111100 against 11110000, then moves phase_code1 and phase_code3
  together on 10101010 against 01010101 and apart on 00011110 against 01111000 (patterns by
  window, window 0 first). Each reading nulls the difference between a pattern and its mirror
  through the detector average. An end code with no flip raises duty_error and restores the
  codes held at the start. duty_loop stores cmp_dec in a flop of its own and decides from that
  copy a clock later, and it works a reading out one registered step a clock over five clocks,
  because the whole chain does not fit in a word clock at the slow corner. The new code and
  pattern go out together after the last step.
- read_train finds, at the current rate, the gate position and word alignment on short bursts of
  the fixed words 0x2D and 0xB1 compared bit for bit, then sweeps the strobe delay with PRBS7
  bursts and places the code one UI below the centre of the first whole window. An empty or
  clipped window raises read_error and keeps the previous values.

## Read path

The read window is rd_en_i in ACTIVE and WAKE, and train_rd_o in the two READ_TRAIN states. It
is never taken in IDLE. The gate position gate[4:0] of the current rate (gate[4:3] words,
gate[2:0] UI) places rd_gate:

- rd_gate_o rises just after clk_word edge n + 1 + gate[4:3], where n is the first edge that
  samples the window high, and it stays high for one word longer than the window.
- The slice moves both edges of rd_gate_o later by rd_gate_ui_o = gate[2:0] UI.

The extra word keeps the gate open over the last DQS edges when the gate has been placed early in
the preamble. Nibbles from rx_deser2 are written into read_fifo on clk_rd and paired by deser4to8
with the trained alignment. deser4to8 drops any half word when a burst starts: at the rise of
rd_gate in ACTIVE, or at read_train's burst_start_o while training. rd_valid_o is held low during
training, so the controller sees only the words that it asked for.

Two reads in ACTIVE must either be one window or have at least 5 clocks of rd_en low between
them. With a gap of one clock the gate stays open and the words run on. With a gap of 2 to 4
clocks the gate does shut, but the second read's burst start reaches deser4to8 before the last
nibbles of the first have passed the FIFO, which takes 3 clocks from a write to its pop.

## Write side

tx_word_o is wr_word_i registered on clk_word in ACTIVE when wr_valid_i is high, and 0 otherwise.
tx_dqs_word_o is 1010 by window (8'b01010101, window 0 high), and the duty loop's pattern while
the duty loop is busy. tx_en_o, from a flip-flop, is high in DUTY, so that DQS reaches the
detector, and in ACTIVE outside reads. Everywhere else, WAKE included, the driver is in high
impedance. A read turns the driver off at edge n and back on one clock after rd_gate_o falls,
because the slice holds the gate open for up to 7 UI more. With n as above, a read of k words
gives:

| Signal | Rises at | Falls at |
|---|---|---|
| rd_gate_o | edge n + 1 + gate[4:3] | edge n + 2 + gate[4:3] + k |
| tx_en_o | edge n + 3 + gate[4:3] + k | edge n |

legs_pu_o, legs_pd_o and deemph_o come straight from their registers, and the driver
codes straight from zq_cal and duty_loop.

## Registers

reg_rdata_o is combinational on reg_addr_i. A write takes reg_wdata_i into reg_addr_i at the
clk_word edge at which reg_we_i is high.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | zq_code | [7:4] pd_code, [3:0] pu_code | read, override write | 0x66 |
| 0x1 | phase_code1 | [6:0] two's complement, read sign-extended to [7] | read, override write | 0x00 |
| 0x2 | phase_code2 | as phase_code1 | read, override write | 0x00 |
| 0x3 | phase_code3 | as phase_code1 | read, override write | 0x00 |
| 0x4 | rd_delay_full | [6:0] strobe delay code at full rate | read, override write | 0x00 |
| 0x5 | rd_gate_full | [7:5] word alignment, [4:0] gate position at full rate | read, override write | 0x00 |
| 0x6 | rd_delay_half | [6:0] strobe delay code at half rate | read, override write | 0x00 |
| 0x7 | rd_gate_half | [7:5] word alignment, [4:0] gate position at half rate | read, override write | 0x00 |
| 0x8 | legs_pu | [7:0] legs_pu[7:0] | read, write | 0x1F |
| 0x9 | legs_pd | [7:0] legs_pd[7:0] | read, write | 0x1F |
| 0xA | legs_high | [1] legs_pd[8], [0] legs_pu[8] (the 480 ohm leg) | read, write | 0x00 |
| 0xB | deemph | [0] de-emphasis mode | read, write | 0x00 |
| 0xC | status | [7:4] state, [3] timeout, [2] train_done, [1] any error, [0] rate_request | read | 0x00 |
| 0xD | errors | [2] read_error, [1] duty_error, [0] zq_error | read | 0x00 |
| 0xE | control | [1] override, [0] start (reads 0) | read, write | 0x00 |
| 0xF | | | reads 0 | 0x00 |

status_o is the status register. A code register is written only while control.override is set,
and a write with override clear is ignored. An override write goes through the loop's own load
port (ovr_we_i), so the code is still held in the loop's flip-flops. Each loop loads all of its
values at once, so regs passes back the values that the write does not address: a write to
phase_code2 reloads phase_code1 and phase_code3 unchanged, and a write to rd_gate_full keeps
rd_delay_full. A loop that runs later overwrites an override, so override writes belong in ACTIVE
or IDLE. Writing 1 to control.start gives one start pulse on the next clock and reruns the power-up
sequence. The same write also sets or clears control.override from bit 1.

## Run times

We set the time-outs from the loops' run times in tolzq_logic_tb (Icarus, RTL, the comparator of
that testbench and no read data), with the default DutySettleClocks of 192:

| Step | Word clocks | Ends with |
|---|---|---|
| `ZQ_FULL` | 65 | codes 6 and 6 |
| `DUTY` | 6143 | duty_error (the average never moves) |
| `READ_TRAIN`, each rate | 1057 | read_error (no data) |
| `WAKE` from IDLE | 14 | one round |

A duty run that converges takes longer, up to 16560 clocks in duty_loop_tb (Icarus, RTL, 22
cases). A training on a live DRAM takes one burst of a few words and 32 reply clocks per gate
position and per delay code, about 14000 clocks for eight whole gate sweeps and all 128 delay
codes (read_train's defaults), before any retries of the word alignment. DutyTimeout and TrainTimeout (65536) leave room for both. WakeTimeout (24) is set above the
14 clocks of a wake and inside the specification's 32 clocks for a wake to the first good word.

## Verification

| Testbench | Content | Pass |
|---|---|---|
| tests/rtl/tolzq_reset_tb.sv | rst_ni low for 4 clocks with every input known, then 400 clocks with a comparator that reads the input above every tap below 16 and no read data; every output bit is checked at the end of reset at each register address and at both edges of every clock | unknown_outputs = 0 |
| tests/rtl/sequencer_tb.sv | behavioural loops and controller: power-up order, rates of the two trainings, idle, wake and rate change with one round each, a hung wake round, a hung duty loop, a controller that ignores rate_request, a rerun from half rate | errors = 0 |
| tests/rtl/regs_tb.sv | reset values, driver settings, code writes with and without override, sign extension, read-only status, start pulse | errors = 0 |
| tests/rtl/tolzq_logic_tb.sv | tolzq_logic with its real loops, a comparator on node levels that cross VDDQ/2 at ZQ codes 6 and 6, a controller that follows rate_request and no read data: power-up, driver enable and DQS word in every state, write words, override of codes, delay and gate at each rate, gate and driver timing of 1, 2 and 3-word reads, idle and wake | errors = 0, wake in at most 24 clocks |

tests/test_rtl_top.py runs the four testbenches and checks that each one fails on planted
faults in a copy of the RTL (a flop with no reset, a wake that starts a full search, an override
that needs no override bit, and others). It also synthesises tolzq_logic with Yosys (read_slang of
every rtl/ file but ser8to4.sv, synth -top tolzq_logic, check -assert) and fails on any error or
latch.

The planted logic fault is tests/faults/zq_single_check.patch. It makes the fast ZQ update step on
a single check instead of two checks of opposite chop phase read together. The logic bench must
fail with it.
On a patched copy, the logic bench's two straddle cases (+45 and -45 mV of comparator offset,
tests/cases/model_parameters_tt.txt, Icarus on the RTL and the model) counted 61 and 62 ZQ code
changes, against none unpatched. tests/test_rtl_top.py checks that the patch still applies to
rtl/zq_cal.sv and that zq_cal's own testbench fails on the patched copy.
