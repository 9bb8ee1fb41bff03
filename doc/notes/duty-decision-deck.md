# Duty detector into the comparator on transistors

## The deck

benches/duty_decision.sp is the DQS writer of benches/dqs.sp (phase sources behind 100 ohm,
tx_dcc, tx_phase_buffer, the DQS mux with the DQ and DQ tap muxes on the same phase lines, one
tx_predriver into the legs, pad_esd, channel1 and the DRAM's 0.5 pF) with duty_detector on the
pad, zq_bridge, and the comparator with sel on avg and no mismatch (dvt = 0). zq and zqd, not
selected, sit at VDDQ/2 behind the 120 ohm of a leg against the reference. The word clock comes
from a source behind 100 ohm and rises with phi0 at the source. dec drives 1 fF.

The mux takes the nibbles that ser8to4 makes of the logic's word, word[3:0] and then word[7:4],
so word bit i leaves in window i + 2 as on the slice (note "DQS training patterns through the
serialiser"). The nibble levels change 2 UI before their latch closes, at the phase source plus
180 ps for the phase lines. The logic's timing is kept. tap and chop change a kit flop's
clock-to-q after the falling edge of clk_word (DFFHQNx1 in the kit's LVT NLDM Liberty at 20 ps of
clock transition and 2.88 fF: 50, 71 and 37 ps at tt, ss and ff), the comparator decides on the
next rising edge, and dec is read at the falling edge after it. A read between 0.2 and 0.8 VDDQ
fails the bench.

The deck runs in a bench of its own, duty_decision, so that CI runs it beside the dqs bench. It
measures again what the model needs at its corner: the ZQ figures with the comparator's flip pairs,
the detector, tx_dcc at code 39, the phase-to-pad delay on plain 1010 and phi0 late, and the
writer's pulse offset.

## Starting the detector

The detector's time constant is 17 ns at tt and 30 ns at ss, and the writer costs 13 to 15 CPU-s a
ns, so a run cannot wait for it to settle. Its two capacitors therefore start at a level given to
ngspice (.ic), with the detector switched off until the line has charged from the supply ramp. It
is switched on in the middle of a low run at the pad, where the ripple at its input crosses its
mean, so that a detector started at its settled level stays on its periodic orbit.

Each run measures the mean of the detector's input after its pass gate over the last word clock.
With no current into the ladder that mean equals the level of its capacitors, so it is the level
the detector settles to. A run counts only if the mean of avg over the word clock around every
decision lies within 0.2 mV (5% of a bridge tap) of that level. Otherwise the point is run again
from the level found, at most three runs. A point that never gets there is not compared and is
counted in duty_decision_unsettled_points (project row, at most 0). The first point of each pulse
shape starts at the model's average, the others where that point's accepted run started, moved by
the model's change between them. The starting level is a guess, and what is compared comes only
from runs shown to sit within 0.2 mV of their own settled level.

## What is compared

The duty loop on the model runs first at the same condition: every phase skewed (phi1 +10,
phi2 -15, phi3 +5 ps) and the model's comparator with no mismatch. For each stage (phase_code2,
then phase_code1 and phase_code3 together and apart) its pattern and its mirror are run at the
trained codes, 6 points. Each point is decided at the two taps around the model's flip tap there,
the pair that places the average in its tap, so 12 decisions a corner. TOLZQ_DECISION_STEPS
(say -1,0,1) adds codes either side of the trained ones for design runs. scripts/duty_decision.py
prints every point's model average, settled transistor level and runs, duty_decision_mismatches
(project row, at most 0), duty_decisions_compared (project row, at least 12), the bits and the CPU.

The model's comparator offset is the chop-0 flip on zq at tap 16 measured with no mismatch
(comparator_flip_chop0_zero_mv), the same figure the zq bench gives the model for each sign of
mismatch. The model reads the flip pairs at +45 and -45 mV for any offset other than 0, so the
bench measures them too.

## Attempts

1. Bit i in window i + 2, with duty_loop and the model still taking bit i in window i, at tt. The
   pattern and its mirror traded places against the model at every code away from the trained one,
   and the run was stopped. The serialiser was the cause (note "DQS training patterns through the
   serialiser").
2. Bit i in window i, the model as it was, and the points chosen where the model's flip tap moves,
   tt. 9 of 34 decisions differed, every one with the transistors reading above where the model
   reads below. A high pulse on the open line carries about 2 ps more than its width at VDDQ/2.
3. The model's detector level takes the writer's pulse offset, the pad's mean over plain 1010 at
   code 0 above VDDQ/2 as a width. The trained codes and one code either side, 36 decisions a
   corner, still with bit i in window i: 1 differed at tt, 2 at ss and 11 at ff. At tt and ss each
   was on 10101010 or its mirror within 1.34 mV of the model's threshold. At ff every point sat
   0.7 to 2.2 mV above the model, because the detector's own offset at 50% (2.18 mV at ff, 1.38 mV
   at tt on its bench) was missing. That run cost 3300 to 4200 CPU-s a corner inside the dqs bench.
4. The pulse offset is taken from the detector's own settled level on plain 1010 at code 0, so it
   holds the detector's offset as well as the pad's shape, the words go through ser8to4's nibbles,
   and only the trained codes are compared. At tt (at 5a15509, before the ZQ model's series
   resistance moved the driver codes from 6/6 to 7/7) 1 of 12 differed: the phase2 pattern at tap
   16, where the model's average lay 0.04 mV above its threshold and the transistors read below
   with avg 1.322 mV above vref at the edge. The model's comparator then sat at the residual from
   comparator_offset.sp (1.369 mV at tt).
5. The model's comparator at the flip with no mismatch on zq (1.423 mV at tt), as above. Results
   below.

## Results

Bench duty_decision, `signoff sim signoff/tolzq.toml duty_decision --corner <corner>` at commit
ae829c3, schematic against the model. CPU is for the machine shared with other work, and the deck's
points run on three workers.

| Corner | Trained codes | Model offset | Compared | Mismatches | Transistors less model | Nearest model margin | Runs for 6 points | Bits | Deck CPU | Bench CPU | Wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -22, 33, -12 | 1.423 mV | 12 | 0 | -0.18 to +0.38 mV | 0.019 mV | 9 | 361 | 828 s | 1314 s | 12 min |
| ss | -20, 30, -10 | 1.495 mV | 12 | 0 | -0.30 to +0.40 mV | 0.065 mV | 8 | 321 | 897 s | 1355 s | 13 min |
| ff | -22, 33, -12 | 1.503 mV | 12 | 0 | -0.13 to +1.89 mV | 0.279 mV | 13 | 530 | 1427 s | 1899 s | 18 min |

Every decision agrees at every corner, and every point settled. The margins are thin, though. The
model margin is the model's average less its threshold at a compared tap. At tt the phase2 pattern
and its mirror lie 0.019 and 0.050 mV below the threshold at tap 16 on the model, and the mirror
0.04 mV below it on transistors (avg at the edge less vref less the flip with no mismatch). At ss
the together pattern lies 0.065 mV below its threshold at tap 15 on the model and 0.36 mV on
transistors. A change in the model of that size can turn either decision.

At ff the four-window pulses settle 1.3 to 1.9 mV above the model and 10101010 and its mirror
-0.13 to +0.90 mV, so the model's level term, the pulse offset measured on 1010 times the number
of high pulses, does not carry over to a word with one pulse at ff. A constant part of about
2.3 mV at ff (about 0 at tt and 0.4 mV at ss) would fit the four-window pulses. The decisions at ff
still agree, because no point lies within 0.28 mV of a threshold. The pad's mean moved at most
0.24 mV between the two decisions of a run (ff).

## Model figures at tt

Taking the pulse offset from the detector's settled level moved the blocks bench's
dqs_pulse_offset_ps at tt from 1.884 to 1.972 ps (4.65%). Every other figure of that run matched
the committed file exactly, and the wake scenario passed with residuals of -0.132, +0.038 and
-0.538 ps (blocks bench, `signoff sim signoff/tolzq.toml blocks --corner tt` at ae829c3, schematic,
1012.5 CPU-s). Its model_parameters.txt is now tests/cases/model_parameters_tt.txt, so the drift
row reads 0 against it. The logic bench met both rows on it, 0 failures in 175 checks of 21 cases
(`signoff sim signoff/tolzq.toml logic`, model, 256.3 CPU-s).

## What the model still lacks

The comparator decides on avg at its clock edge, not on avg's mean. At tt the 00111100 pattern of
the phase2 stage read below at tap 16 with its clock mean 1.365 mV above vref, while its mirror
read above with its mean 1.296 mV above vref (attempt 4). No flip level on the mean explains both.
At the edge the two lay 1.322 and 1.499 mV above vref, which one flip between them does. avg at
the edge sits off its clock mean by a pattern's own amount: +0.065 mV for 10101010 and its mirror,
-0.04 and +0.20 mV for 00111100 and 11110000, and -0.12 and +0.12 mV for 00011110 and 01111000
(tt). That is the detector's ripple at the sampling phase, with a part common to every pattern.
The model holds only the mean. Carrying the ripple needs the phase-to-pad delay and the comparator's
sampling instant in the model's figures, which the blocks bench would also have to write.

## Cost

A run simulates about 5 ns. The first run of a pattern often needs a second, because switching the
detector on kicks its level by 0.2 to 0.8 mV. Besides the deck the bench spends 70 to 100 CPU-s on
the phase-to-pad run, 55 to 115 CPU-s on the detector's level on 1010, and about 330 CPU-s at tt on
the ZQ figures (the comparator's 19 flip and offset runs most of it), the detector, tx_dcc and the
model's runs. Inside the dqs bench the deck had made that bench 3300 to 4200 CPU-s a corner. As a
bench of its own it runs beside the dqs bench in CI, within its 40 minutes at every corner.
