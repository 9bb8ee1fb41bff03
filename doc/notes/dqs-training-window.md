# DQS training patterns through the serialiser

The DQS path on the slice is tolzq_logic's tx_dqs_word_o through its own ser8to4
(flow/tolzq_digital.sv, u_ser_dqs) into the DQS tx_mux4. ser8to4 sends word[3:0] and then
word[7:4], and tx_mux4 sends nibble bit k in window k + 2, so word bit i leaves in window
(i + 2) mod 8 of the word, on mux window (i + 2) mod 4 (DR4). duty_loop's training patterns are written by pin window, and each one is
designed for the windows that time its edges:

| Stage | Pattern by window | Mirror | Word sent |
|---|---|---|---|
| phase_code2 | 00111100 | 11110000 | 0x0F, 0xC3 |
| phase_code1 and phase_code3 together | 10101010 | 01010101 | 0x55, 0xAA |
| phase_code1 and phase_code3 apart | 00011110 | 01111000 | 0x1E, 0x87 |
| idle toggle (tolzq_logic) | 10101010 | | 0x55 |

## Failure

duty_loop sent each pattern as its word, bit i for window i, and the duty model and every
transistor deck took it that way, while no deck held a serialiser for DQS. Through ser8to4 the
words land two windows late. A four-window pulse two windows late is its own mirror, so the
phase_code2 and apart readings change sign and the loop walks to an end code. With duty_loop's
words through the RTL ser8to4 and a behavioural writer (tests/rtl/duty_loop_tb.sv), phi2 15 ps
late ended in duty_error after 3144 clocks with the codes back at 0/0/0, and so did every other
case. 1010 is the same pattern two windows on, so the together stage and the idle toggle were
never wrong.

## Fix

duty_loop rotates each pattern by two bits before it leaves (word_of), so ser8to4 puts it on the
windows it is written for. tolzq_logic's DQS word path is unchanged, because its toggle reads 1010
either way. Everything that stands in for the path now follows ser8to4:

- model/duty_model.sv maps the DQS word to windows as ser8to4 does (pin_windows) before it takes
  the pad edges.
- scripts/duty_decision.py drives the duty decision deck's mux with ser8to4's nibbles of the
  logic's word, word[3:0] and word[7:4] in turn, and scripts/bench_dqs.py drives the dqs bench's
  static nibble from the logic's toggle word and its inverse. The synthesised ser8to4 is not in
  these decks, because the decision deck already costs about 90 CPU-s a run.
- tests/rtl/duty_loop_tb.sv sends duty_loop's words through the RTL ser8to4 and reads the pin
  windows for its writer, so the known-answer cases fail if the rotation is lost. The word sent
  unrotated and rotated by one bit are two of its mutants.
- tests/rtl/duty_words_tb.sv prints duty_loop's words and the windows ser8to4 puts them on, and
  tests/test_duty_decision.py checks the deck's words and nibbles against it. The duty model's test
  checks the windows of 0x0F, 0xC3 and 0x55 and the settled level of 0x0F with phi2 late.

Because the nibble levels come from the script, ser8to4's own clock-to-q is not in the decks. The
levels change inside each latch's open window with at least 90 ps to spare.

On the model the loop trains as before. The dqs bench's duty rows stay met with the rotated
patterns: 51.326% at tt, 49.057% at ss and 51.660% at ff (bench dqs, the writer on the schematic at
the logic's codes on the model, `signoff sim signoff/tolzq.toml dqs --corner <corner>`).
