# Known width of a synthetic eye

We first took "UI minus the edge" as the known width of a clean trapezoid NRZ waveform. With vref
at the middle of the swing, every rising and falling edge crosses vref at the same instant, so the
eye is open at every phase and the width is a whole UI whatever the edge duration. That test could
not catch a wrong edge handling.

## Fix

The width tests in tests/test_measure.py now spread the crossings by a known amount:

- edges moved by ±10 ps on alternate bit boundaries, so the width is (UI − 20 ps) / UI,
- vref 0.15 V off the middle of a 0.6 V swing with 30 ps edges, so rise and fall cross 7.5 ps
  either side of the boundary and the width is (UI − 15 ps) / UI.
