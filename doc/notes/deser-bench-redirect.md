# rx_deser2 bench: comparison read as redirection

## What failed

The first run of benches/deser_burst.sp at tt reported every bit as wrong, and each "read" value
was an analog voltage rather than 0 or 1.

## Cause

In an ngspice control block, `let bit = value > half_vdd` is not a comparison. The `>` redirects
the output of `let bit = value` to a file named half_vdd in the run folder. Inside `if` the same
operator does compare, which hid the problem in the other decks.

## Fix

Comparisons in `let` use `gt`, `lt`, `ge`, `le` and `ne`. With that change all 64 bits read back
correctly at tt, ss and ff; the circuit itself needed no change.
