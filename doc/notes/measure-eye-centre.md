# Centre of a closed eye

For a closed eye the centre is the phase where the lowest 1 and the highest 0 come closest. On a
flat-topped closed eye every mid-bit phase ties, and numpy's argmax returned the first phase, which
lies on the edges. The inverted trapezoid of tests/test_measure.py then reported 56 errors in 64
bits instead of 64, because at that phase some bits had not yet switched.

## Fix

Phases within a nanovolt of the top now count as one flat top, and the centre is the middle of
the longest such run, with the same wrap-around as the open run. The inverted waveform reports
64 errors in 64 bits, and a waveform one UI late reports exactly one error per transition.
