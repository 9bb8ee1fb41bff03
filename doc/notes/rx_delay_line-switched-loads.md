# Switched loads: floating nodes and first-edge memory

Two forms of switched load failed before the one in the netlist.

## Switch in series with the capacitor

An NMOS from the node to a capacitor leaves the capacitor floating when the switch is off. With 22 such loads the operating point of the prototype came out as NaN at every code with a switch off, even with `.option rshunt`. The same switch also passes only up to vdd − Vt, so the capacitor held about 0.55 V after a long static high and 0.45 V in steady toggling. At ss, code 127, the first edge after the preamble was 44 ps later than the third edge (1 ps transient, prototype of the plain chain).

## Capacitor to a switched foot, wrong polarity

With the capacitor from the node to a foot and an NMOS from the foot to vss, the on state is linear and has no memory. An off foot leaks to vss, though, and on a node that idles high the first falling edge drives the foot below vss until the NMOS conducts. At tt, code 0, the first edge was 6 ps later than the steady edges (1 ps transient of the tapped prototype, fine loads on the mux inverter's output).

## Fix

Every fine load is a capacitor to a foot. Feet on `in`, which idles low with the gate shut, have NMOS switches to vss. Feet on `mux_b`, which idles high, have PMOS switches to vdd driven by the inverted bit. In both cases a leaking off foot settles on the node's idle level and never clamps. In the tapped prototype at tt, code 0, the first and steady edges then agreed within 0.1 ps.
