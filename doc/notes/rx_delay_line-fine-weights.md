# Fine steps uneven between bits

The fine bits first loaded two nodes with different drivers: c3 on the line input, c2 to c0 on the mux inverter's output. The two nodes do not give the same delay per unit of capacitance, and the ratio moves with the corner. In the first full sweep at ss (delay_sweep.sp) every step from a code ending in 7 to the next was 8 to 9.6 ps, against 6 ps allowed.

Splitting every bit equally between the two nodes fixed the ratio, but a node's delay grows slightly faster than its load. With exact binary weights the step from 7 to 8 was still 6.1 ps at ss (1 ps runs of chosen codes).

## Fix

Every bit loads both nodes equally, and the c3 and c2 capacitors are 3.76 and 1.9 units instead of 4 and 2. In the final sweep at ss the largest step is 4.7 ps on the rising edge and 4.8 ps on the falling edge.
