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
took up to 35 before attempt 5, where a flip tap moved under a step already taken and the codes
returned and stepped again (RTL, the testbench's linear nodes).

The wake after idle took 27 word clocks to the first good word (blocks bench's wake scenario on
the model at tt) while a round waited for its last decisions; it now ends when its last comparison
is out and leaves the steps they call for to the update in ACTIVE, 24. The same round had taken a
second step of a direction through an end-tap reading; a round now leaves end taps to the update.

## Timing of the fast update

`make sta` at 1d8b4e8 gave zq_cal -1154.78 ps of setup at slow (78 failing endpoints, worst
chop2_q to tap_o[5]) and -160.46 ps at fast. Attempt 2 picks each comparison from the state as the
clock leaves it, so the decision, the step, the readings remapped by the step and the pick's
priority chains formed one path of about two word periods at slow. We kept that behaviour and took
the work off the decision's path:

- The readings, asks, end flags and step outcome are worked out from registers for both values of
  the decision, and dec_q selects one set through a multiplexer.
- The codes, readings and next comparison after each outcome (hold, each kind of step, a return
  to the settled codes) are worked out side by side, and the one-hot outcome selects them.
- Each flip tap is kept in registers with the taps from two below to three above it, the codes
  one from each end are flagged in registers, and so is each code's distance from its settled one.
  The next tap is then a one-hot select with no adder behind the decision.

At a456356, before the merge of the model with the replica's series resistance, the bridge's
settling share and the chop-1 flips, zq_cal had +73.76 ps of setup at slow (rep_pd_code_o[3]) and
+39.12 ps of hold, and at fast at least +429.44 ps of setup and +23.70 ps of hold (`make sta`,
synthesised netlist before placement). The fast update on that model gave the same worst phases as
the zq_cal it replaced, tt 0 / 0 / 0, ss 0 / 28 / 13 and ff 0 / 0 / 0 word clocks at +45 / 0 /
-45 mV (the zq bench at 55bcf74 on the old zq_cal, and the model runs below on the reworked RTL).

## Attempts after the model's flips and settling

These figures are model figures, the RTL on the real-number model (tolzq_tb scenario zq_update),
worst of 36 phases of the step from 0.70 to 0.665 V. The block figures are
tests/cases/model_parameters_tt.txt at tt and the model_parameters.txt of the zq bench's runs at
ss (55bcf74) and ff (f3c1054), with the offsets that those runs measured at the chop-0 flip
(+45.036 / -45.133 mV at tt, +45.182 / -45.176 mV at ss, +44.984 / -44.874 mV at ff).

5. At ss and 0 mV the search ends on 12/12 at 0.70 V and on 12/11 at 0.665 V. After the step the
   pull-down falls to 11 before the pass's check one tap below moves the chop-1 flip tap from 16 to
   15, and the moved tap returned both codes to 12/12 (attempt 4). The pull-down fell again a pass
   later, 28 word clocks after the step in the worst phase, so the return had undone a right step.
   We dropped the return: codes stepped on readings against the old tap are kept, and the readings
   of the moved phase, taken again, undo a wrong step by the usual rules. Worst 17 (ss, 0 mV). The
   case of attempt 4 (ss, -45 mV) stayed at 13 on this model.
6. A split also asking the other phase's check one tap below: the codes at ss and +45 mV stepped to
   and fro, 65 word clocks. Dropped.
7. After a moved flip tap the readings were taken again next codes first, so the one reading a
   pull-down fall still needed (its current code in chop 1) came fourth. A missing reading whose
   partner in the other phase reads below now goes first, since it may complete a rule that needs
   both phases. Worst 14 (ss, 0 mV).

After attempt 7 zq_cal has +239.91 ps of setup at slow (into spec1_q[5]) and +41.96 ps of hold,
and at fast at least +424.65 ps of setup and +23.70 ps of hold (`make sta` on the committed RTL,
synthesised netlist before placement). The return's logic is gone from the decision's path, and
synthesis of the flat design moves paths by tens of ps with any change elsewhere. Synthesis merges
zq_cal's dec_q with duty_loop's copy of the same flop, and the paths from it into duty_loop
(+208.32 ps at slow, into dqs_word_o[4]) are duty_loop's. In zq_cal_tb the supply steps at offsets
of 37 to 45 mV now take at most 20 word clocks instead of 35, with 25 detours of the pull-up
instead of 36 (RTL, the testbench's linear nodes).

## Results

| Corner | +45 mV | 0 mV | -45 mV | One step from an override |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 20 |
| ss | 0 | 14 | 13 | 15 to 20 |
| ff | 0 | 0 | 0 | 20 |

Model figures as in the attempts above. The limit of 16 word clocks is met with two clocks to
spare; the 12 aimed at is not reached at ss. A step that needs fresh readings of one code in both
phases waits up to nine clocks for the pass to reach them, three for the decisions and one for the
step. The step from 0.735 to 0.70 V at tt and 0 mV, which moves both codes from 6 to 7, takes 15
word clocks in its worst phase (it took 32 before attempt 5).

The zq bench at ss on 37013ee (`signoff sim signoff/tolzq.toml zq --corner ss`, block figures
measured on the schematic in the same run, the update on the model) gives zq_fast_update = 14 word
clocks (0 / 14 / 13 at +45 / 0 / -45 mV, one step from an override 15 / 20 / 20 clocks) with no
update failures, and bench_cpu_s = 643.1. Its replay of the comparator sequence differs from the
model at one clock at +45 mV (clock 10) and none at -45 mV, as before this change. The logic bench
(`signoff sim signoff/tolzq.toml logic`, tt, model) gives 0 failures in 21 cases and 175 checks,
and the open and shorted reference after a good calibration move each code one step at most.

## Simulation cost

Working out every outcome side by side makes zq_cal costly to simulate. zq_cal_tb took 352 CPU-s
in Icarus on the reworked zq_cal at a456356 against 129 s on the zq_cal before the rework (one run
each, with two other simulations on the machine), and the run of it in tests/test_rtl_top.py
stopped on a 300-s time-out.

Counting the runs of each always_comb block over a shortened case list showed no block running
more than about three times a clock. The cost is in the work per run. Icarus pays for every call
and every variable access, and the block that picks the next comparison called pick() for all
eight outcomes on every run. Each pick is now gated by its outcome after it is worked out, so
synthesis still builds the eight side by side and the decision still only selects among them,
while Icarus, which skips the untaken side of a select, works out one. We tried folding the step
rules into fewer calls and remapping all outcomes in one call, and neither gave a saving that
stood out from the spread between runs on the shared machine, so neither was kept.

The testbench now takes +error_limit=1 on mutant runs, which then stop at their first error, and
the round, override and open or shorted reference cases run before the step cases, and the supply
steps first among those, so that the mutants they catch stop early. The moved cases each start from
reset, and the reordered run prints the same figures as the old order.

| Run (zq_cal_tb, Icarus, RTL) | Before | After |
|---|---|---|
| Clean run | 279.6 | 165.0 and 190.6 |
| Mutant caught latest before (no end-tap check, caught in the round case) | 210.5 | 26.0 |
| Flip tap tracked the wrong way (caught in the supply steps) | 135.2 | 35.6 |
| Listed misses, each run to its end | as the clean run | as the clean run |

Figures are CPU-s, one run each (two for the clean run after) with other engineers' simulations
on the machine, which moves a figure by up to a third. The clean run before is 1fe2be2, and the
mutant runs before are the gated zq_cal with the old case order and +error_limit=1. Every clean run prints the same figures. After the
change zq_cal has +262.12 ps of setup at slow (into spec1_q[6]) and +44.81 ps of hold (+28.06 ps
on the reset's removal), and at fast +454.33 ps of setup and +23.70 ps of hold (+18.68 ps on the
removal), from `make sta` with its endpoints in zq_cal selected, on the synthesised netlist before
placement. The fast update at ss and 0 mV on the model with the ss block figures of the zq bench
still takes 14 word clocks (one step from an override 20, no update failures), and the logic bench
gives 0 failures in 21 cases and 175 checks (tt, model).

The clean run stays above the 150 CPU-s aimed at, and the open item stays in signoff/pending
(zq_cal_tb_run_time). A further step would feed the remapped readings of each outcome into its
gated pick rather than into an array worked out for all eight.

The unit tests run the clean zq_cal_tb once for tests/test_rtl_cal.py and tests/test_rtl_top.py
together, through a session fixture that xdist workers share under a file lock, and no test
passes a time-out in seconds to a subprocess. Every testbench they run stops by a count of
clocks, cases or errors.

## Supply step at every offset

The zq bench now runs the supply step at every odd millivolt of offset. On zq_cal at 62e404b, 32 of
the 91 whole millivolts from -45 to +45 mV took more than 16 word clocks in their worst phase at ss,
the worst 45 at +26 mV (model, the zq bench block figures at ss from signoff sim zq at 62e404b,
tolzq_tb scenario zq_update). The supply step moves a flip tap by one in the same step that moves a
code. The readings against the old flip tap hold the step back, and the pass checked one side of one
flip tap, so each side came once in four passes (36 word clocks). At -41 mV the update did not come
back after the step: vmid in chop 0 sits within 1 µV of tap 26, and a check of tap 26 read below
after tap 6 and above after tap 25, so the flip tap toggled between 26 and 27 and the pull-down code
with it.

All figures below are model figures with the same block figures, worst phase in word clocks. The
subset is +26, -41, +23, 0, +12, -20, +35, -45, +45, +1, -16 and +7 mV, and the plain step is the
step of both codes with no flip tap move (+1 mV).

1. Both sides of both flip taps in every pass, each check right after a reading of its own phase,
   twelve comparisons grouped by phase: -41 mV comes back, subset worst 22 (+12 mV), plain step 16.
   A pass of twelve leaves the check a step waits for up to 11 word clocks away, and about seven
   more follow it.
2. The side a falling supply moves each flip tap in every pass, the other side once in four passes
   (10 and 11 comparisons): subset worst 22 (+12 mV), plain step 15.
3. As 2, with the pull-down following a pull-up step only when its readings are all in and do not
   call for the opposite step, no checks asked after a step or at a split, and a moved flip tap
   asking for the other phase's opposite check: subset worst 21 (+23 mV), plain step 13.
4. As 3, with a partner read again when a new reading splits a both-phase rule, the dropped readings
   taken in the order that the move's direction favours, and pull-down steps waiting for the
   pull-up's readings: subset worst 22 (+23 mV). The same rules on the symmetric pass of 1: 24 (+23
   mV).
5. As 4 with both falling-side checks together: subset worst 22, but on all 91 offsets 24 take more
   than 16 or fail, and at +41 mV the codes stay at 12/11 against 13/12 of the search. A pull-up
   reading 2 µV above its tap read above after a check of its own phase, where the search reads it
   after the other phase.
6. Each falling-side check twice a pass (12 and 13 comparisons): subset worst 23 (+12 mV), and at
   +26 and -45 mV the codes did not come back.
7. As 5 with each node read in chop 0 and then chop 1, as the search reads it, and both flip-tap
   checks between the pull-down's current and the pull-up's next code. On all 91 offsets 20 take
   more than 16 or fail, the worst 25 at -43 mV, the plain step 13, and the codes come back within
   59 word clocks. At -41 mV the falling-side check of chop 0 at tap 26 follows a reading of chop 1
   many taps away and reads below, the other side's check of tap 26 follows the check of tap 27 and
   reads above, so both 26 and 27 hold, and the update comes back at 27 and 12/11 where it held 26
   and 12/12.
8. As 7 with the pull-down following when both its readings of one phase are in, rather than all
   four. Attempt 7 had taken the step from 0.735 to 0.70 V at tt and 0 mV
   (tests/test_zq_scenarios.py, block figures of tests/cases/model_parameters_tt.txt) from 15 to 22
   word clocks, because a flip tap moved just before the pull-up step and had dropped the
   pull-down's readings of that phase. With 8 it takes 16. At ss on all 91 offsets 20 take more than
   16 or fail, the worst 25 at -43 mV, the plain step 13, the codes come back within 65 word clocks,
   and -41 mV still fails its return.

A second line of attempts kept a pass of ten with each flip tap checked on its outward side right
after a pull-down reading of its phase, a changed reading asking for both outward checks, and a
check more than one tap from the comparison before it primed by a dropped comparison at its own
tap. The priming let -41 mV come to rest (15 word clocks), and the whole millivolts gave a worst of
25 with 23 offsets above 16. The zq bench at ss then ran it at the measured +45.182 mV, where the
codes stayed at 12/12 against 12/11 of the search in every phase (121 word clocks, 72 failed
checks), and `make sta` moved two ser8to4 paths from +26.74 ps to -10.65 ps at slow. It was not
kept.

We keep 8. The limit of 16 word clocks is not met: the waiting for the check of a moved flip tap, up
to a pass, and the readings after it take 18 to 25 word clocks at 19 offsets, and -41 mV fails its
return. zq_cal_tb's supply steps at offsets of 37 to 45 mV take up to 31 word clocks (RTL, the
testbench's linear nodes), within its bound of 40 but above the 20 before. A check and the readings
it drops would have to come about twice as often without lengthening the pass, and the two checks of
one tap would have to settle from the same tap.

With 8 zq_cal has +247.95 ps of setup at slow and +36.73 ps of hold, and at fast +454.33 ps of
setup and +23.70 ps of hold (`make sta` with its endpoints in zq_cal selected, synthesised netlist
before placement).
