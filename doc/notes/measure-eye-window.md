# Eye cut by a misplaced bit window

The data-aided eye in scripts/measure.py judges every phase of window k against bit k. We first
assumed that folding the phases with wrap-around made the result independent of where
first_bit_start falls inside the UI. It does not. When the waveform lags the windows by a fraction
of a UI, the early phases of window k still carry bit k−1, so they count as closed and the eye is
cut at the window edge instead of wrapping.

On the synthetic trapezoid of tests/test_measure.py (0.84 UI open when aligned), the reported
width fell to 0.67, 0.42 and 0.17 UI for lags of UI/4, UI/2 and 3UI/4, with no error and no warning.

## Fix

- The caller places first_bit_start on the crossings, for example from the single-one marker word
  found by first_pulse (the middle of that pulse less half a UI, plus the bits that follow it).
- eye() raises MeasureError when the open run ends at exactly one edge of the window, because such
  a run means the windows are misplaced. A clean eye that is open at every phase is still accepted.
