# Coupling ratio and the skin inductance

The first channel3 netlist had K = 0.08 between the external section inductors. The skin R-L pairs
hold 1.3 nH of internal inductance at 4 GHz, and that part does not couple, so Lm/L at 4 GHz was
only 0.067. FEXT to a neighbour at 4 GHz read -32.5 dB in benches/channel_ac.sp, against about
-28 dB that Lm/L = 0.08 and Cm/C = 0.05 give for weakly coupled lines with this loss. The far-end
crosstalk in the lane would have been about half of what the crosstalk budget assumes.

## Fix

- Lm/L and Cm/C are now taken against the whole L (8.5 nH) and C (3.4 pF) of a line at 4 GHz.
  Lm is 0.68 nH, so K on the external inductors is 0.0948. FEXT at 4 GHz reads -28.1 dB.
- ngspice also printed an "incomplete set of K couplings" message for every section. The
  generator now writes the a-b pairs with K = 0, which keeps the logs clean and changes nothing.

The runs are of the bench model, which is the same at every corner.
