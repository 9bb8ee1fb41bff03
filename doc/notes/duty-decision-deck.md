# Duty detector into the comparator on transistors

## The deck

benches/duty_decision.sp is the DQS writer of benches/dqs.sp (phase sources behind 100 ohm,
tx_dcc, tx_phase_buffer, the DQS mux with the DQ and DQ tap muxes on the same phase lines, one
tx_predriver into the legs, pad_esd, channel1 and the DRAM's 0.5 pF) with duty_detector on the
pad, zq_bridge, and the comparator with sel on avg and no mismatch (dvt = 0). zq and zqd, not
selected, sit at VDDQ/2 behind the 120 ohm of a leg against the reference. The word clock comes
from a source behind 100 ohm and rises with phi0 at the source. dec drives 1 fF.

The logic's timing is kept. tap and chop change a kit flop's clock-to-q after the falling edge of
clk_word (DFFHQNx1 in the kit's LVT NLDM Liberty at 20 ps of clock transition and 2.88 fF: 50, 71
and 37 ps at tt, ss and ff), the comparator decides on the next rising edge, and dec is read at the
falling edge after it. A read between 0.2 and 0.8 VDDQ fails the bench. Bit i of a training word
is sent in mux window i mod 4, as the duty model takes it (see "Window of bit 0" below). The
nibble levels change 2 UI before their latch closes, at the phase source plus 180 ps for the phase
lines.

## Starting the detector

The detector's time constant is 17 ns at tt and 30 ns at ss, and the writer costs 13 CPU-s a ns,
so a run cannot wait for it to settle. Its two capacitors therefore start at a level given to
ngspice (.ic), with the detector switched off until the line has charged from the supply ramp. It
is switched on in the middle of a run of equal bits at the pad, where the ripple at its input
crosses its mean, so that a detector started at its settled level stays on its periodic orbit.

Each run measures the mean of the detector's input after its pass gate over the last word clock.
With no current into the ladder that mean equals the level of its capacitors, so it is the level
the detector settles to. A run counts only if the mean of avg over the word clock around every
decision lies within 0.2 mV (5% of a bridge tap) of that level. Otherwise the point is run again
from the level found, at most three runs. A point that never gets there is not compared and is
counted in duty_decision_unsettled_points (project row, at most 0). The first run of a pattern starts at the model's
average, and the codes either side of it start at the level the trained code settled on plus the
model's change between them. The starting level is a guess, and what is compared comes only from
runs shown to sit within 0.2 mV of their own settled level.

## What is compared

The duty loop on the model runs first at the same condition: every phase skewed (phi1 +10,
phi2 -15, phi3 +5 ps), the model's comparator at the transistor comparator's residual offset
(both chop phases flip there at dvt = 0) and the chop phase that duty_loop picks. For each stage
(phase_code2, then phase_code1 and phase_code3 together and apart) its pattern and its mirror are
run at the trained value and one code either side, 18 points. Each point is decided at the two
taps around the model's flip tap there, the pair that places the average in its tap, so 36
decisions a corner. scripts/duty_decision.py prints every point's model average, settled
transistor level and runs, duty_decision_mismatches (project row, at most 0),
duty_decisions_compared (project row, at least 12), the bits and the CPU.

## Attempts

1. Bit i in window i + 2, as ser8to4 sends DQ (see "Window of bit 0"), at tt. The pattern and its
   mirror traded places against the model at every code away from the trained one, and the run
   was stopped.
2. Bit i in window i, the model as it was, and the points chosen where the model's flip tap moves
   (the nearest code on either side of the trained one), tt. 34 decisions, 9 mismatches, every one
   with the transistors reading above where the model reads below. The settled level lay above
   the model's average by 1.1 to 1.8 mV for the four-window pulses and by 5.6 to 5.8 mV for
   10101010, about 1.4 mV for each high pulse in a word: a high pulse on the open line carries
   about 2 ps more than its width at VDDQ/2. This run took 35 runs for 17 points, about 900 s on
   three cores (scripts/duty_decision.py on the characterisation of a dqs run at tt, schematic).
3. The model's detector level takes the writer's pulse offset (dqs_pulse_offset_ps, 1.884 ps at
   tt), the pad's mean over plain 1010 at code 0 above VDDQ/2 as a width. The dqs bench measures
   it on its own search run and the blocks bench on a short 1010 run. The points are the trained
   codes and one code either side. At tt 1 decision of 36 differs (below).

## Window of bit 0

The first run of this deck sent bit i of each word in window i + 2, as ser8to4 does for DQ (word
bit k goes to nibble bit k, which tx_mux4 sends in window k + 2). At tt seven codes either side of
the trained phase_code2, the transistor averages of 00111100 and 11110000 moved the other way
from the model's: at code 26 the pattern settled at 354.0 mV and its mirror at 349.1 mV, where the
model gives 347.8 and 352.2 mV. A shift of two windows makes each training pattern time its edges
as its mirror does, so every reading changes sign. duty_loop and the duty model take bit i in
window i, and no transistor deck holds a serialiser for DQS, so the window of bit 0 on the slice
is still to be fixed (signoff/pending, dqs_training_window).

## Results

Bench dqs, `signoff sim signoff/tolzq.toml dqs --corner <corner>`, schematic against the model.

| Corner | Trained codes | Compared | Mismatches | Transistors less model | Runs for 18 points | Bits | Deck CPU | Bench CPU |
|---|---|---|---|---|---|---|---|---|
| tt | -22, 33, -12 | 36 | 1 | -0.12 to +0.61 mV | 34 | 1365 | 3621 s | 4039 s |
| ss | -21, 30, -11 | 36 | 2 | -1.44 to +0.62 mV | 29 | 1165 | 2728 s | 3292 s |
| ff | -22, 33, -12 | 36 | 11 | +0.66 to +2.17 mV | 34 | 1365 | 3588 s | 4198 s |

At tt the one mismatch is 10101010's mirror at the trained code (phase_code1 and phase_code3 at
-17) at tap 17, where the model's average lies 0.06 mV below the comparator's threshold and the
transistors' 0.5 mV above it. The four-window pulses agree with the model within -0.12 to +0.24 mV
and 10101010 and its mirror lie 0.33 to 0.61 mV above it. Every decision with more than 0.1 mV of
margin on the model agrees. The pad's mean moved at most 0.12 mV between the two decisions of a
run.

At ss both mismatches are 10101010 (the pattern of the together stage), at tap 14 one code below
the trained value and at tap 15 one code above it, where the model's average lies 1.34 and 0.19 mV
above the threshold and the transistors' 0.09 and 0.90 mV below it. At ss 10101010 and its mirror
lie 0.37 to 1.44 mV below the model and the four-window pulses 0.19 to 0.62 mV above it. The
pulse offset (-0.659 ps at ss) is taken on 1010 at code 0 with no skew, and at the trained codes the
pad of 1010 sits lower still, so the model's level term does not follow the codes. A mismatch
moves that pattern's flip tap by one, so the reading of its stage at that code moves by one too:
at tt the together stage reads -1 or less at its trained code on transistors and 0 on the model. The tt and
ss runs predate the row on unsettled points and printed no such count, and every one of their
points settled.

At ff every point sits above the model, the four-window pulses by 1.6 to 2.2 mV and 10101010 and
its mirror by 0.7 to 1.8 mV, and all 11 mismatches read above where the model reads below, 9 of
them at tap 16. The detector's own offset at 50% on its bench is 2.18 mV at ff (1.38 mV at tt), so
at ff the detector adds a level of its own that the pulse offset, taken on the pad, leaves out.
The pad's mean moved up to 0.54 mV between the two decisions of a run at ff, against 0.12 mV at tt,
and 5 of the 18 points took three runs.

The tt run started the codes either side of the trained one at the level the trained code
settled on. Starting them where the trained code's accepted run started, as the bench now does,
changes only how many runs a point takes.

## Cost

A run simulates 5 ns, about 100 CPU-s on a shared machine. The first run of a pattern seldom
starts within 0.2 mV, because switching the detector on kicks its level by 0.2 to 0.8 mV, so most
points take two runs.
