# Behavioural deserialiser lost the last nibble

## What failed

With every read block behavioural (read bench at tt), the first run gave 5 errors in 168 bits, all
in the last nibble of each burst. The stand-in of rx_deser2 reset its flops as soon as the DQS gate
shut, while the burst's last strobe edge was still in the delay line, so the last nibble was
cleared before it was registered. This is DR16 of the design review, met in the bench model.

## Fix

The stand-in now asserts its reset only when the gate has been shut for 650 ps, as the transistor
rx_deser2 does with its RC-delayed copy of the gate, and releases it at once. The run then read
168 of 168 bits.

## Since

The transistor rx_deser2 no longer delays the gate. Its reset follows an activity timer on dqs_d
(doc/notes/rx_deser2-reset-timer.md), so it waits for the last delayed strobe edge at both rates.
The stand-in still resets 650 ps after the gate shuts, which serves full-rate bring-up only; a
stand-in read at half rate with a long code would lose the last nibble (signoff/pending).
