# duty_loop timing at the slow corner

## Failure

After the kit's stock synthesis of tolzq_logic, OpenSTA with ideal clocks and a 5% derate found
duty_loop's reading chain 1234 ps short of the 1000 ps word clock at the slow corner (endpoint
high_q, from low_q). In one clock the loop took the last tap decision, found the flip tap, formed
the pattern's reading against its mirror, narrowed the code interval, clipped it at the end of the
lower edge's search, closed the stage with its middle code and worked out the next stage's first
code, about twenty adders and comparators in series.

## Fix

- dec_i goes into a flop of its own (dec_q) and every decision is taken from that copy a clock
  later. The comparator's interface holds its decision in a flop on the falling edge, so nothing
  else sits between the two flops.
- A reading is worked out over five registered steps, one a clock: the difference of the two flip
  taps, the narrowed interval, the lower edge and its clip, the end of the stage, and the next
  code. The settle count starts with the last step, so the detector still sees each new code and
  pattern for 192 clocks before the next reading, and the pad keeps its pattern until the new code
  goes out with it.

A tap decision now takes three clocks instead of two and a reading five more clocks. A converging
run in duty_loop_tb takes up to 16560 clocks (15965 before), and DUTY with an average that never
moves takes 6143 clocks (5905 before), both far inside DutyTimeout.

## Check

The kit's stock synthesis (ORFS, asap7, LVT, CORNER = WC, slang front end) of rtl/ without
ser8to4, then OpenSTA on 1_synth.odb with the platform's NLDM Liberty, ideal clocks and a derate of
1.05 late and 0.95 early. clk_word is 1000 ps and clk_rd 500 ps, asynchronous to each other. Inputs
arrive at the rising edge, except cmp_dec_i, which arrives 50 ps after the falling edge as from the
comparator interface's flop. These runs sit in a scratch folder outside the repository.

| Path class | SS setup | FF setup | SS hold | FF hold |
|---|---|---|---|---|
| duty_loop, worst before (high_q) | -1234 ps | | | |
| duty_loop, worst after | +196 ps (low_q to code_q, the next code) | +440 ps (cmp_dec_i to dec_q) | +52 ps | +27 ps |
| cmp_dec_i to dec_q | +427 ps | +440 ps | +537 ps | +533 ps |

The hold figures are register to register inside duty_loop. The same runs still show other
logic short at the slow corner: read_train's trained gate and alignment at -301 ps, and zq_cal's
paths from cmp_dec_i at -63 ps once the decision comes from a falling-edge flop.

The trained codes did not move: duty_loop_tb gives the same codes in all 22 cases, and the logic
bench's six skew cases, run at their earlier supply and offset, end on the same codes as before.
