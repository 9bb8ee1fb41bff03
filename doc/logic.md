# Calibration and mode logic

tolzq_logic is the slice's logic on clk_word (1 GHz at full rate, 500 MHz at half rate), rising
edge, with rst_ni as an asynchronous active-low reset. It holds the three calibration loops, the
read path from rx_deser2 to rd_word, the mode sequencer and the register block:

| Module | File | Does |
|---|---|---|
| sequencer | rtl/sequencer.sv | power-up order, idle and wake, time-outs, status |
| regs | rtl/regs.sv | register port, driver settings, control, override writes into the loops |
| zq_cal | rtl/zq_cal.sv | flip taps, full ZQ search, fast update, zq_error |
| cmp_port | rtl/cmp_port.sv | the comparator's levels out and its decision in, on the falling edge |
| duty_loop | rtl/duty_loop.sv | the three DQS phase codes, duty_error |
| read_train | rtl/read_train.sv | gate position, word alignment and strobe delay per rate, read_error |
| prbs7 | rtl/prbs7.sv | PRBS7 generator and checker for the delay window |
| read_fifo, deser4to8 | rtl/read_fifo.sv, rtl/deser4to8.sv | nibbles from the clk_rd domain into rd_word |

Every code lives in the flip-flops of its own loop and is cleared only by rst_ni. The top adds
the comparator multiplexer and port, the read gate, the write word register and the driver enable.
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
zq_cal at every other time. The multiplexer switches the tap, sel and chop, and both loops see
every decision. The two loops never run together. The duty loop runs only in DUTY, and the fast
update (update_i) runs only in ACTIVE, gated off while duty_loop is busy. duty_loop finds the flip
tap of each pattern's average itself, in one chop phase for a pattern and its mirror, so the
comparator's offset drops out of their difference. zq_cal's flip taps only choose that phase (the
one whose vmid flip tap lies nearer tap 16).

### Comparator port

The comparator decides on the rising edge of clk_word, holds its decision in an SR latch, and its
output gates pass the latch or its inverse by the chop level present at the output, so dec means
"input above vref" only while chop keeps the level it had at the deciding edge. cmp_port therefore
moves every level on the falling edge and takes dec on the falling edge after the deciding rising
edge, before chop moves again:

| Edge | What happens |
|---|---|
| rising k | a loop issues a comparison from its own flops |
| falling k+½ | cmp_port puts tap, sel, chop, rep_en and the replica codes on the pins |
| rising k+1 | the comparator decides on the pins' levels |
| falling k+1½ | cmp_port takes dec, chop still at the deciding edge's level; the next levels go out |
| rising k+2 | the loops read cmp_port's dec |

The levels have half a word clock (500 ps at full rate) to settle before the deciding edge. Two
paths are half a clock long: the loops' level flops through the multiplexer into cmp_port, and
cmp_port's dec into the loops. Only a flop may take dec: zq_cal registers it (dec_q) before any
decision, so its own decision path starts a full clock later, and a comparison issued on edge k is
acted on at edge k+3. Every other path is a full clock.

## The loops

- zq_cal measures the flip tap of each chop phase at power-up, runs the full ZQ search and then
  keeps the codes with the fast update in ACTIVE (see ZQ calibration below).
- duty_loop sets phase_code2 on 00111100 against 11110000, then moves phase_code1 and phase_code3
  together on 10101010 against 01010101 and apart on 00011110 against 01111000 (patterns by
  window, window 0 first). Each reading nulls the difference between a pattern and its mirror
  through the detector average, so the loop corrects skew between the phases. A duty error common
  to every pulse (a phase whose high time is not half its period, or the writer's own mismatch of
  rising and falling edges) reads the same in a pattern and its mirror, and reaches the pad
  uncorrected. An end code with no flip raises duty_error and restores the
  codes held at the start. duty_loop stores cmp_dec in a flop of its own and decides from that
  copy a clock later, and it works a reading out one registered step a clock over five clocks,
  because the whole chain does not fit in a word clock at the slow corner. The new code and
  pattern go out together after the last step.
- read_train finds, at the current rate, the gate position and word alignment on short bursts of
  the fixed words 0x2D and 0xB1 compared bit for bit, then sweeps the strobe delay with PRBS7
  bursts and places the code one UI below the centre of the first whole window. An empty or
  clipped window raises read_error and keeps the previous values.

## ZQ calibration

### Full search

With vmid on the comparator and the replica off, a binary search over taps 0 to 32 finds each chop
phase's flip tap, the lowest tap at which that phase reads vmid below vref. Both phases are searched
together, one comparison pair at a time. A flip tap of 0, 32 or 33 (no tap reads below) leaves no
room for the moved reference and raises zq_error. A 4-bit binary search then finds the pull-up code
(sel zq, leg A against the reference resistor) and, with the pull-up replica at that code, the
pull-down code (sel zqd). A comparison reads below only if both phases read below against their
own flip taps. Each direction ends with the next code checked against the reference moved one tap
towards that code's node (up for the pull-up, down for the pull-down), and an end code is checked
once more with the reference moved the other way before zq_error is raised. Every step is a pair
of comparisons and waits for both decisions, five word clocks, so the search takes 75 to 77
(zq_cal_tb and the model at tt).

### Fast update

The update keeps eight readings: the current and the next code of each direction in each chop
phase, all against the moved reference. Each reading is tagged with the codes and flip tap it was
taken at, and a decision that comes back to other codes or taps is dropped. The rules are the full
search's own, applied to the latest reading of each code and phase:

| Direction | Rises when | Falls when |
|---|---|---|
| pull-up (node rises with the code) | the next code reads below in both phases | the current code reads above in either phase |
| pull-down (node falls with the code) | the next code reads above in either phase | the current code reads below in both phases |

A settled code satisfies neither rule, so it never dithers, and with nodes monotonic in the code
the codes where both directions settle are those of a full search with the same flip taps. A step
keeps the readings of the code that becomes the current or next code and drops the others.

The pull-down's replica hangs from the pull-up code, and a pull-up step moves the pull-down's node
about as far as a pull-down step does. A pull-up step therefore takes the pull-down one step the
same way, every pull-down reading is dropped, and the pull-down's readings at the new codes check
the result. A drift of both legs together, as a supply or temperature change makes, then settles
in one step. The pull-down follows only when both its readings of at least one phase are in and
its readings do not call for the opposite step, since a pull-down that wants to fall while the
pull-up rises already sits where the pull-up step will leave it. A pull-down step of its own waits until the pull-up's
readings are in, because its node moves with the pull-up code.

The schedule is a pass of ten comparisons:

| Slot | Comparison |
|---|---|
| 0, 1 | pull-down's next code, chop 0 and 1 |
| 2, 3 | pull-up's current code, chop 0 and 1 |
| 4, 5 | pull-down's current code, chop 0 and 1 |
| 6 | chop-0 flip tap, on the side a falling supply moves it |
| 7 | chop-0 flip tap, the other side (fourth pass of four) |
| 8 | chop-1 flip tap, on the side a falling supply moves it |
| 9 | chop-1 flip tap, the other side (second pass of four) |
| 10, 11 | pull-up's next code, chop 0 and 1 |

Slots 7 and 9 come in one pass of four each, so the passes take 10, 11, 10 and 11 word clocks and
the schedule repeats every 42. Each node is read in chop 0 and then in chop 1, as the full search
reads it, so that the bridge settles into a reading from the same tap as in the search. Each
pull-up reading comes after the pull-down readings that its follow rule looks at. At the end code
there is no next code, and that slot checks the flip tap's other side instead. Ahead of the pass
go, in this order:

- flip-tap checks asked for by a moved flip tap (below),
- an end-tap check that a wanted step waits for,
- readings that a step or a moved flip tap dropped. A reading whose partner in the other phase
  reads below goes first, since it may complete a rule that needs both phases. Then, after a flip
  tap moved down, the pull-up's current and the pull-down's next code, which a lower reference
  turns above, and after a move up the pull-up's next and the pull-down's current code.

A reading taken at new codes or taps, or one whose result changed, that reads below while its
partner in the other phase reads above, drops that partner, which is then read again at once. After
a supply step the partner may be a reading from before the step, and a rule that needs both phases
would otherwise wait a pass for it.

The choice of each comparison follows the state as the clock leaves it, so a step, a moved flip
tap or an ask is served by the next comparison.

### Flip taps

The offset is a fixed voltage and the taps scale with VDDQ, so a 5% supply step moves each phase's
threshold by up to 0.6 tap at 45 mV of offset. A check at the flip tap that reads vmid above moves
the flip tap up one tap, and a check one tap below that reads vmid below moves it down one tap.
A moved flip tap drops every reading of its phase, and a flip tap that reaches 0 or 32 raises
zq_error. A reading against a flip tap that the supply has moved can make a wrong step or hold back
a right one, so:

- A falling supply moves a flip tap at or below the middle tap (16) down and one above it up, so
  every pass checks that side of both flip taps. A rising supply moves them back, and the other
  side of each is checked every fourth pass.
- The two phases' thresholds move in opposite directions, so a flip tap that moves asks for the
  check of the other phase's opposite side at once, unless that phase has a check asked already.
- Codes stepped on readings against a flip tap that has since moved are kept. The readings of the
  moved phase are taken again, and they undo a wrong step by the usual rules.

The bridge keeps a small share of the previous tap's level, so a check of a vmid that sits within
that residual of a tap reads differently after a tap many taps away than after a neighbouring one.
The check of the falling side follows a comparison of the other phase, many taps away, and the check
of the other side follows it, one tap away. At -41 mV on the model at ss, vmid in chop 0 sits
within 1 µV of tap 26, both flip taps 26 and 27 hold, and the update comes back from a supply step
at 27 and codes 12/11 where it held 26 and 12/12 before (below).

### End taps and the error path

A step needs the end tap on the side the node leans to (tap 32 when the pull-up wants to fall or
the pull-down to rise, tap 0 otherwise) read inside since the last step of its direction, or the
codes read settled since (settled readings put the node within a tap of VDDQ/2). A step back
towards the last settled codes needs neither. The full search leaves both directions free for one
step. After an open or shorted reference the first step of a direction may still go, and the next
one waits for an end-tap reading, which then reads outside. Two end-tap readings outside in
opposite phases set zq_error and return both codes to the last settled pair, so neither code goes
more than one step from it. zq_error freezes the codes through idle, wake and rate change, and a
round reports done at once, until rst_ni or control.start runs the full search again. A step wanted
beyond an end code (code 0 or 15) reads the end taps once a pass and raises zq_error only when they
read outside; a node within the bridge's range there leaves the code at the end.

### Rounds

A wake or rate change sends one round_i pulse. The round drops every reading, asks for one check of
each flip tap (at the flip tap or one below, turning from round to round) and issues what is
missing. It reports done when its last comparison is out; the steps that its last decisions call
for, and a second step of a direction, which waits for an end tap, are left to the update that
runs on in ACTIVE. A round takes 10 comparisons and done comes 15 word clocks after round_i in the
model at tt (zq_sequence, offset +45 mV), 17 in zq_cal_tb, and 12 in the wake scenario at tt
under the blocks bench's wake conditions. model/budget.py builds the wake from that round: 16
word clocks from idle_i low to status ACTIVE at the controller and 8 more to the first good read
word, 24 in all, which tests/test_budget.py checks against the model.

### Supply step

The fast-update row takes the supply from 0.70 to 0.665 V at every phase of the schedule (42
phases) and counts the word clocks until both codes equal those of a full search at 0.665 V with
the same offset and stay there. The supply then goes back to 0.70 V, and the codes must return to
those held before the step and stay there for 100 clocks within 300. The zq bench runs it at its
three measured offsets and at every odd millivolt from -45 to +45 mV.

These are model figures, the zq bench block figures at ss from signoff sim zq at 62e404b, the RTL
at 2082654 on the real-number model (tolzq_tb scenario zq_update), at every whole millivolt
from -45 to +45 mV:

| Codes at 0.70 / 0.665 V | Offsets (mV) | Worst phase (word clocks) |
|---|---|---|
| 12/11 / 13/12 | 34 offsets from -37 to +41 | 13 |
| 12/11 / 13/12 | -24 to -44 in steps of 4, -43, +35, +39, +43 | 20 to 25 |
| 12/11 / 13/12 | -41, codes do not come back | 16 |
| 12/11 / 12/11 | 19 offsets from -42 to +45 | 0 |
| 12/11 / 12/11 | +27, +31 | 23 |
| 12/12 / 12/11 | -16 to +19 | 12 to 16 |
| 12/12 / 12/11 | -20, +23 | 23, 21 |
| 12/12 / 13/12 | +12 to +32 in steps of 4 | 15 |
| 12/12 / 13/12 | -45, +36, +40, +44 | 23 |
| 12/11 / 12/12 | +26 | 18 |

Back at 0.70 V the codes return within 65 word clocks at every offset but -41 mV.

Twenty of the 91 offsets take more than 16 word clocks in their worst phase or fail, the worst 25
at -43 mV, and at -41 mV the codes do not come back (Flip taps above). The limit of 16 is not met.
A step that moves a flip tap waits up to a pass, 11 word clocks, for the check of that flip tap,
three for its decision, one or two for the readings it dropped and four for the step, and a
second flip tap that moves the other way adds its own check and readings. One step from an
override takes 9 to 16 word clocks. The step from 0.735 to 0.70 V at tt and 0 mV, which moves both
codes from 6 to 7, takes 16 word clocks in its worst phase (tests/test_zq_scenarios.py, block
figures of tests/cases/model_parameters_tt.txt). The zq bench itself on 31e03d2 (`signoff sim`,
its own block figures, the three measured offsets and every odd millivolt) moves no code at tt
and ff, and at ss gives 25 word clocks at -43 mV and 42 failed checks, all of them at -41 mV.

## Read path

The read window is rd_en_i in ACTIVE and WAKE, and train_rd_o in the two READ_TRAIN states. It
is never taken in IDLE. The gate position gate[4:0] of the current rate (gate[4:3] words,
gate[2:0] UI) places rd_gate:

- rd_gate_o rises just after clk_word edge n + 1 + gate[4:3], where n is the first edge that
  samples the window high, and it stays high for one word longer than the window.
- rd_gate_ui_o = gate[2:0] is meant for a gate retimer on the quarter-rate phases, which is not
  built: nothing in the slice moves rd_gate_o by it. The read bench places the gate from it with a
  bench source.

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
the duty loop is busy. ser8to4 sends word bit i in window i + 2, so duty_loop sends each pattern
rotated by two bits, and 1010 is its own rotation. tx_en_o, from a flip-flop, is high in DUTY, so that DQS reaches the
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
| `ZQ_FULL` | 77 | codes 6 and 6 (the model at tt, zq scenario) |
| `DUTY` | 6143 | duty_error (the average never moves) |
| `READ_TRAIN`, each rate | 1153 | read_error (no data) |
| `WAKE` from IDLE | 15 | one round |

A duty run that converges takes longer, up to 16560 clocks in duty_loop_tb (Icarus, RTL, 22
cases). A training on a live DRAM takes one burst of a few words, 32 reply clocks and 4 clocks of
judgement per gate position and per delay code, about 15000 clocks for eight whole gate sweeps and
all 128 delay codes (read_train's defaults), before any retries of the word alignment. DutyTimeout and TrainTimeout (65536) leave room for both. WakeTimeout (24) is set above the
15 clocks of a wake and inside the specification's 32 clocks for a wake to the first good word.

## Timing before placement

`make sta` runs the kit's stock synthesis (OpenROAD-flow-scripts, asap7, LVT cells, CORNER = WC)
of flow/tolzq_digital.sv, which holds tolzq_logic and a ser8to4 for each of DQ and DQS, and then
OpenSTA on the synthesised netlist with the slow and fast NLDM lists that the flow's CORNERS use.
Clocks are ideal and every cell and net is derated by 5% (0.95 early, 1.05 late). The script
fails on any message from the tools, a missing report section or a line it cannot parse, and
otherwise exits 0 whatever the slack, which the flow's rows judge. The constraints in
flow/tolzq.sdc are:

| Item | Constraint |
|---|---|
| clk_word | 1000 ps |
| clk_ser | 500 ps, rising edge on clk_word's |
| clk_rd | 500 ps, no phase relation to clk_word |
| controller inputs | 300 ps after clk_word at the latest, 20 ps at the earliest, BUFx2 drive except on rst_ni |
| controller and circuit outputs | 300 ps before the next clk_word edge, 4 fF |
| cmp_dec_i | 250 ps after clk_word |
| serialiser nibbles | settled 125 ps after their clk_ser edge |
| rd_nibble_i | 467.3 ps after clk_rd at the latest, 407.4 ps at the earliest |
| word[3:2] and word[7:6] into ser8to4 | setup at the clk_ser fall 750 ps after the word edge |
| clk_rd to clk_word | 1000 ps at most, the Gray write pointer 500 ps, hold not timed |
| rst_ni to clk_rd | not timed, clk_rd is stopped around reset |

rd_nibble_i's window comes from rx_deser2's setup of 32.7 ps (ff) to 92.6 ps (ss) in the
schematic burst runs of benches/deser_burst.sp (Junction areas on the read path, Before and
after). Those runs load r[3:0] with 0.5 fF instead of the FIFO. The least setup at ss alone is
88.2 ps, but one figure must serve both corners, so the slow corner is timed with the ff figure.
The 20 ps earliest input change is just below the kit's fastest flop at the fast corner
(DFFHQNx1, 24 ps). It is pessimistic at the slow corner, where that flop takes 48 ps, and it alone
makes the reset's removal fail there.

### Results

Run on 2026-12-21 at commit ded530f (synthesised netlist, OpenSTA before placement):

| Corner | Setup slack | Failing setup endpoints | Hold slack | Failing hold endpoints |
|---|---|---|---|---|
| slow | -37.40 ps | 120 | +8.63 ps | 0 |
| fast | -4.20 ps | 120 | +12.72 ps | 0 |

Only the read FIFO's input still fails:

| Check | Corner | Block | Endpoints | Slack | From, to | To be closed by |
|---|---|---|---|---|---|---|
| setup | slow | read_fifo | 120 | -37.40 ps | rd_nibble_i[0], u_read_fifo.memory_q[10][0] | rx_deser2's setup (DR36) |
| setup | fast | read_fifo | 120 | -4.20 ps | rd_nibble_i[0], u_read_fifo.memory_q[7][0] | rx_deser2's setup (DR36) |

zq_cal's own paths had +262.12 ps of setup and +44.81 ps of hold at slow, and +454.33 ps of
setup and +23.70 ps of hold at fast (a query of zq_cal's endpoints on the same netlist). With the
fast update of 2082654 they have +247.95 ps and +36.73 ps at slow and +454.33 ps and +23.70 ps at
fast, and the read FIFO's input is the only failure (-37.40 ps at slow, -4.23 ps at fast). At commit
1d8b4e8 they had -1154.78 ps of setup at slow and -160.46 ps at fast (note "ZQ fast update and the
comparator port", section Timing of the fast update). The thinnest path that meets is
deser4to8's word into read_train's PRBS error count, +2.68 ps at slow. The reset synchroniser has
been in tolzq_logic since 1d8b4e8 and rst_sync_n is timed as an ideal net before placement, so
the reset's removal no longer fails.

The earlier run at commit c710297 gave -1366.07 ps of setup at slow (duty_loop, 231 endpoints with
read_fifo and the sequencer's timer) and a removal failure of -11.67 ps on every reset pin.

The read path was changed for the run at c710297 (Timing of the read path). Its paths before and
after, the worst of each at commit bdbed2f and at commit c710297:

| Path | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|
| rd_nibble_i into the FIFO entries | -97.59 ps | -37.40 ps | -36.51 ps | -4.04 ps |
| into deser4to8 | -90.61 ps | +116.17 ps | met | +389.84 ps |
| read_fifo's clk_word flops | met | +520.78 ps | met | +746.39 ps |
| prbs7's error count | +9.19 ps | +32.31 ps | met | +483.56 ps |
| ser8to4, first_nibble to tap_rise[1] | +3.27 ps | +26.49 ps | met | +127.85 ps |

Each FIFO entry is now written through a single enable multiplexer (AO21) from a one-hot select,
behind the BUFx2 that synthesis puts on the port for its 32 loads (the flow's placement buffers
every port too). So the FIFO needs r[3:0] at its port 70.1 ps before the clk_rd edge at slow and
36.7 ps at fast. Timed with each corner's own rx_deser2 figure, the slack would be +18.1 ps at
slow and -4.0 ps at fast. A setup of r to clk_rd equal to the kit flop's setup is therefore not
enough, and rx_deser2's rework must give the figures above at the FIFO's load.

Synthesis maps the flat design in one pass, so a change anywhere moves paths near a full period by
tens of ps, and the margins of prbs7 and ser8to4 above move with it. The synchronised reset drives
every reset pin, so before placement that net is timed as ideal, as rst_ni was before.
read_train's own paths have +303.8 ps of setup at slow at commit fe4eb68 (Timing of read_train's
judgement).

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

zq_cal has its own testbench, tests/rtl/zq_cal_tb.sv, with a behavioural port and comparator that
follow the timing above and nodes linear in the code. It runs the full search against a reference
search over 175 settings of the nodes and the offset and holds the codes through 200 clocks of
update after each. It steps each node and both nodes at every phase of two passes of the schedule,
and the supply at three phases for 30 settings of offset and nodes, and it opens and shorts the
reference. tests/test_rtl_cal.py checks its figures and that it fails on planted faults in a copy
of zq_cal (readings against the unmoved reference, one phase enough for a rise, a flip tap tracked
the wrong way, no end tap before a second step, and others). It catches nine of the eleven. Two are
listed misses that the testbench passes:

- readings in flight against an old flip tap kept, whose supply steps settle in 23 word clocks
  against 20 unchanged,
- pull-down readings at the old pull-up code kept after a pull-up step, because the testbench's
  zqd node moves as far for one pull-up code as for one pull-down code, so after a followed step
  the kept readings equal fresh ones.

The logic bench (`signoff sim signoff/tolzq.toml logic`) runs the RTL on the model in 21 cases. Its
ZQ cases open and short the reference at power-up and after a good calibration, where each code's
largest distance from the last good one before zq_error is printed and must be one code at most
(1 and 1 at tt, model), put VDDQ/2 midway between codes and the next codes between the two phases'
thresholds at +45 and -45 mV, and step the supply from 0.70 to 0.665 V at +45 and -45 mV, where the
codes and flip taps that the update reaches must equal those of a full search at 0.665 V (at -45 mV
the chop-1 flip tap moves from 4 to 3).

The planted logic fault is tests/faults/zq_single_check.patch. It makes the fast update step on a
single reading: the pull-up rises, and the pull-down falls, when one chop phase reads below. The
logic bench must fail with it. On a patched copy of 37013ee the logic bench (tt, model) failed 3
checks. Its midway cases at +45 and -45 mV and its straddle case at +45 mV counted 166, 164 and 164
ZQ code changes, against none unpatched. The straddle case at -45 mV and the supply-step cases
ended as unpatched. tests/test_rtl_top.py checks that the patch still applies to
rtl/zq_cal.sv and that zq_cal's own testbench fails on the patched copy.
