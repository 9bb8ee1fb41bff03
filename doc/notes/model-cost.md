# Cost of the model runs

## Design

A scenario on the real-number model (model/tolzq_tb.sv) runs the RTL of rtl/ together with the
slice model in vvp, one word clock at a time. A power-up takes 22736 word clocks at tt, of which
the duty loop takes 15998 and the two read trainings 6670. Before this work a power-up cost 23
CPU-s on a quiet machine, because three parts of the model worked on every bit slot or every
strobe edge whether anything changed or not:

- model/driver.sv decided every 125 ps slot in its own loop and handed each one to the channel,
  eight events a word clock for the whole run.
- The DRAM sampled the far end eight times a word clock while the driver was enabled, that is
  through the whole duty loop and ACTIVE, and each sample summed 21 pulse responses.
- During read training the receiver searched each DQS crossing in 2 ps steps, each step a sum of
  the step responses of up to 40 queued transitions (2.3 million step evaluations a power-up).

The logic never looks at the words the DRAM receives, and only the wake scenario checks them.

## Changes

- The driver announces only the slots whose level changes (EVERY_SLOT = 0 in model/tolzq_model.sv).
  It decides no slot while it is disabled, or while it sends a word of its present bit with the
  tap at rest, and wakes on the next word or leg change that can move the level. The channel,
  with HOLD = 1, fills the slots stepped over with the level before them, up to the time of a
  sample, and a history of zero levels sums to 0 without work. The slots keep their places in the
  history ring, so the sum is taken in the same order as before.
- The DRAM samples the write eye only while the testbench listens (listen_i), which it does in
  the wake scenario alone. `+listen=1` turns it on in any scenario.
- The parameter reader checks and hashes a name in one pass, so the tt file (3430 lines) loads in
  0.43 s instead of 0.65 s.
- Every block of ours reads its figures on first use: the driver reads pulse_write_ui_ps on its
  first decided slot, the channel its response on its first announced slot, the slice model the
  write peak when the bench starts listening, and the duty model its dcc table and detector
  figures on its first detector step. A figure that is needed and missing still stops the run
  with its name.
- Two scenarios for the benches that need only part of the power-up: `zq` ends on the first
  clock of DUTY and prints pu_code, pd_code, flip_tap_chop0, flip_tap_chop1 and zq_error at
  `+vdd` and `+offset_mv`; `duty` ends on the first clock of the read training and prints the
  ZQ and phase codes, zq_error, duty_error and dqs_duty_pct (the model's worst DQS cycle) at
  `+skew1_ps` to `+skew3_ps`.

None of the RTL's counts or the testbench's waits changed.

The receiver (model/receiver.sv) still reads its pulse responses and slicer figures when it
starts, and its crossing search is still the largest cost of a power-up. We tried two changes to
it on a private copy. A crossing is kept by the history it was searched on (the distances of the
recent transitions, their settled sum, the UI, the edge direction and the supply) and reused
when a later strobe edge sees the same history, which is the case for 5537 of the 5568 edges of
a power-up. The DRAM's edges fall on whole picoseconds, so the distances are exact and a reused
crossing is the same to the last bit. Its figures are also read on the first transition of the
DRAM's pins. Folding transitions after one record instead of two saved less than the run-to-run
noise and broke the read testbench's look back at an earlier burst, so it was dropped.

## Figures

All runs are on the RTL and the model at tt (tests/cases/model_parameters_tt.txt, schematic
figures), one thread each. The machine was shared and the same power-up took 23 s in an earlier
measurement and 41 to 48 s here, so each row of the scenario table was run back to back. The
old model has no zq or duty scenario, and a power-up stands in for both.

| Scenario (tt) | Before, CPU-s | Our files, CPU-s | With the receiver change, CPU-s |
|---|---|---|---|
| power_up | 48.4 | 22.2 | 6.0 |
| wake | 44.3 | 23.4 | 6.1 |
| duty (new) | | 2.6 | 1.9 |
| zq (new) | | 0.7 | 0.4 |

The logic bench (`scripts/bench_logic.py --jobs 2`, 19 cases, 119 checks, no failure) was run
twice in each state:

| Logic bench (tt) | Before | Our files | With the receiver change |
|---|---|---|---|
| bench_cpu_s | 830.8, 1069.7 | 391.7, 468.2 | 132.0, 123.6 |

Every case log of the logic bench and the logs of the power_up and wake scenarios are the same
line for line after each change (codes, clocks, figures and checks). The duty scenario on a file
with only the ZQ, duty and receiver figures takes 0.7 s, and the zq scenario on a file with only
the ZQ figures takes 0.08 s with the receiver change (the receiver figures are needed without
it). The first run of the receiver change folded transitions after one record and gave 132.0 s.

## Open

- The logic bench meets 240 CPU-s and a power-up 5 CPU-s only with the receiver change. The
  power-up took 6.0 s with it on the loaded machine, against 48.4 s for the original in the same
  hour. Scaled to the original's 23 s on a quiet machine, that is about 3 s.
- The DRAM schedules two events a sample while it listens, which costs about 1.5 s over the duty
  loop of a wake run.
