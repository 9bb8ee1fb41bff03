# ZQ fast update and the comparator port

## Design

The comparator decides on the rising edge and its output gates pass the latch through the present
chop level, so the logic now puts every level out on the falling edge and takes dec on the falling
edge after the deciding one (cmp_port). zq_cal registers dec once more before deciding, so a
comparison issued on edge k is acted on at edge k+3. The fast update keeps the latest reading of
the current and next code of each direction in each chop phase, steps on the full search's own
rules, tracks the flip taps, and gates steps on the end taps. The calibration and mode logic note,
section ZQ calibration, describes the result. This note keeps what failed on the way.

The model (model/zq_model.sv) decides on the levels present at each rising edge, holds the raw
decision and passes it through the present chop. It prints an error line, which fails every bench
run through scripts/logic_model.py, when a level moves less than 400 ps before a deciding edge or
less than 300 ps after one while the logic is out of reset. The first ss blocks run after the
change (`signoff sim signoff/tolzq.toml blocks --corner ss`) stopped there on the old zq_cal:
"a level changed 0 ps after the deciding edge".

## Level settling at ss

We stepped the levels of benches/zq_check.sp 500, 450, 400 and 350 ps before the deciding edge at
ss (header and cells of the ss blocks run, dvt = 0, 0.665 V) and read the nodes at the edge against
the same levels held one more clock (schematic, scratch runs):

| Level change | 500 ps | 450 ps | 400 ps | 350 ps |
|---|---|---|---|---|
| vref, tap 32 to tap 0, vmid on inp | 0.34 mV | 0.51 mV | 0.86 mV | 1.49 mV |
| vref, tap 0 to tap 16 with sel, chop and enable | 2.0 mV | 2.8 mV | 4.0 mV | 5.5 mV |
| zq, replica off to code 15 on sel zq | 0.00 mV | 0.00 mV | 0.01 mV | 0.04 mV |
| zqd, code 15 to 0 pull-up and 6 to 15 pull-down | 0.02 mV | 0.02 mV | 0.05 mV | 0.26 mV |

A tap is 3.8 mV at ss. The port gives half a word clock less the flop's delay, about 450 ps at full
rate, and the model fails a run below 400 ps. The rising step from tap 0 to tap 16 is still half a
tap away 500 ps after it, so a comparison within half a tap of its threshold that follows such a
step may decide differently on transistors than on the model. The fast update never makes that
jump (its taps stay within three of the flip taps except at the end taps), but the search and the
rounds do. The comparator trace of tolzq_tb's scenario zq_sequence holds the logic's levels and
decisions clock by clock for a replay on the transistor replica, bridge and comparator, whose
decisions must equal the model's; that replay is the check of this.

## Attempts on the fast update

All figures are the worst of 20 or 36 step phases of the supply step from 0.70 to 0.665 V, at
+45, 0 and -45 mV, on the model with the tt block figures and those of the ss and ff blocks runs
(tolzq_tb scenario zq_update), in word clocks.

1. A pass of ten comparisons (both codes of both directions in both phases and one check of each
   flip tap at the flip tap or one below), a step allowed after an end-tap reading inside. Worst
   34 (ff, +45 mV). The end flags were cleared by every step and only set again by an end-tap
   reading, which each step then waited for. Settled readings put the node within a tap of VDDQ/2,
   so they now set the end flags; a second step without settling still waits for an end tap.
   Worst 18.
2. The comparison picked from the registered state lost a clock on every ask and every reading
   dropped by a moved flip tap. The pick now follows the state as the clock leaves it. Worst 17.
3. The pass shortened to nine comparisons, one flip-tap check turning through both phases and both
   sides. Worst 17 (ff, +45 mV): the rise waited for the check that moves the chop-1 flip tap up,
   and then for a new reading against it. A split pair now asks for that check at once and reads
   the node one tap up in the same phase, which is valid if the tap moves. Worst 16 (ss, -45 mV).
4. At ss and -45 mV a reading against the old chop-1 flip tap reads the next code below, and both
   codes step up before the check one tap below moves that tap. A flip tap that moves while the
   codes are away from the last settled pair returns them to it. We tried asking both sides of the
   phase above at a split (worst 17) and ordering the checks after a step by the phase that made
   it (no change); neither stayed. A step that waits for a flip-tap check issued after its readings
   would remove these returns but costs about three clocks on every step.

Without the pull-down following a pull-up step, each pull-up step would wait for the pull-down's
readings at the new code, three clocks and more, before the pull-down could step. With it, a drift
of the pull-up alone costs the pull-down a step there and back: zq_cal_tb's worst such case takes
22 word clocks, and its supply steps at offsets of 37 to 45 mV with the nodes placed across a code
take up to 35, where a flip tap moves under a step already taken and the codes return and step
again (RTL, the testbench's linear nodes).

The wake after idle took 27 word clocks to the first good word (blocks bench's wake scenario on
the model at tt) while a round waited for its last decisions; it now ends when its last comparison
is out and leaves the steps they call for to the update in ACTIVE, 24. The same round had taken a
second step of a direction through an end-tap reading; a round now leaves end taps to the update.

## Results

| Corner | +45 mV | 0 mV | -45 mV |
|---|---|---|---|
| tt | 15 | 0 | 0 |
| ss | 13 | 11 | 16 |
| ff | 15 | 11 | 0 |

Model, the RTL on the real-number model, worst of 36 phases (tolzq_tb scenario zq_update), block
figures of tests/cases/model_parameters_tt.txt and of the ss and ff blocks runs on the tree at
54c400b. The limit is 16 word clocks and is met with no margin; the 12 aimed at is not reached.
The open and shorted reference after a good calibration move each code one step at most before
zq_error (logic bench at tt, model). The logic bench gives 0 failures in 21 cases and 133 checks.
