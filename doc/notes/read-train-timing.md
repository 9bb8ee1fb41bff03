# Timing of read_train's judgement

## What failed

read_train judged a burst in a single word clock. From the PRBS7 checker's error count through
prbs_pass, the window update, both window centres and the UI subtraction to the stored delay code
the path ran through about 45 cells, and the kit's stock synthesis of tolzq_logic (ORFS, asap7 LVT,
CORNER = WC) timed with OpenSTA at the slow NLDM corner, ideal clocks and 5% derate gave -509.8 ps
of setup slack at 1000 ps. The path started at u_read_train.u_checker.errors_o[4] and ended at
u_read_train.delay_full_o[1]. That run had only the clocks and the derate as constraints.

## Fix

The judgement now takes four clocks after the listening window:

| State | Registers |
|---|---|
| Judge | the burst's result: prbs_pass, fixed_match and fixed_enough |
| Update | the gate runs and kept run, or the delay windows w0 and w1 |
| Measure | the centres of w0 and w1 and the UI in codes |
| Decide | the next value under test, or the stored code, gate and alignment |

Every decision reads the same values as before, one to three clocks later, so no burst is judged
differently. A burst takes ReplyClocks + 4 clocks instead of ReplyClocks + 1.

## Before and after

read_train's own paths in `make sta` at commit fe4eb68 (tolzq_digital, synthesised netlist, OpenSTA
before placement): setup +303.8 ps at slow and +562.8 ps at fast, hold +44.8 and +23.7 ps, reset
removal aside (Calibration and mode logic, Timing before placement). The PRBS7 checker inside it is
rtl/prbs7.sv and has +9.2 ps of setup at slow.

tests/rtl/read_train_tb.sv (Icarus, RTL) prints the same codes, gates, alignments, strobe
positions and burst counts at DelayStep 1 and 2 as before. Only the clock counts grew, by three
clocks a burst (full rate 4224 to 4608 clocks, half rate 7326 to 7992).

Trained codes on the model, power-up and wake at 0.70 V on tests/cases/model_parameters_tt.txt
(Icarus, RTL with the real-number model):

| Figure | Before | After |
|---|---|---|
| delay code full / half | 13 / 13 | 13 / 13 |
| gate full / half | 8 / 7 | 8 / 7 |
| alignment full / half | 0 / 0 | 0 / 0 |
| read_error | 0 | 0 |
| READ_TRAIN clocks full / half | 3434 / 3236 | 3746 / 3530 |
| power-up clocks | 22748 | 23354 |

The logic bench (`signoff sim signoff/tolzq.toml logic`) passes after the change with 19 cases,
119 checks and no failure.
