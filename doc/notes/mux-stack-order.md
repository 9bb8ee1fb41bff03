# Order and width of the window stacks

Each window branch of tx_mux4 has three devices in series on each side: the phase device that
opens the window, the data device and the phase device that closes it. The first netlist put both
phase devices next to merge and the data device at the rail. It sent every bit in the right order,
but the output edges moved with the pattern. With the present sizes that order gives 4.4 ps peak to
peak (mux_edge_spread_ps of benches/mux_prbs.sp at tt, schematic).

The cause is the off side of the branch that drives. While its window is open both phase devices
conduct, so the two nodes above the off data device hang on merge and are charged with it. Those
nodes still hold what the same branch left behind one phase period earlier, so the load on merge
depended on an older bit. We then tried the data device next to merge. That frees the driving
branch, but every idle branch with its data device on now hangs one node on merge, P or N side
depending on its bit, and the spread grew to 6.3 ps in the same run.

## Fix

The opening device sits at merge, the data device in the middle and the closing device at the rail.
The closing device conducts in the window before, so the stack is precharged when it opens. A closed
branch hangs nothing on merge, and the driving branch exposes one node on its off side. The spread
is 1.9 ps at tt and 3.7 ps at ss in the same bench. What is left comes from that one node, which
remembers the bit three UIs earlier.

## Stack width and wire load

That node also carries its cwire, so the spread grows when the wire loads double. With 4 fins in
each NMOS and 6 in each PMOS of the stacks, benches/mux_prbs.sp at ss gave 5.0 ps, and 8.7 ps with
cwire at 0.3 fF. We widened the stacks to 6 and 9 fins, which brings these to 3.7 and 6.1 ps. Each
phase input then loads its buffer with 1.31 fF instead of 0.93 fF at tt (charge per edge on the
scratch bench with kit clock inverters). Going on to 8 and 12 fins gave 3.1 and 4.9 ps for a further
10 gate fins on each phase, which we did not take.

## Rise and fall at ss

With 5 fins in each stack PMOS and 3/8 fins in the buffer PMOS, rising edges at ss came 2.8 ps
later than falling ones, so a lone one was short by that much. This was seen on a scratch bench
with kit inverter cells (INVx3) driving the phases, not on the kept bench. The stack PMOS at 1.5
times the NMOS, 4/2 fins in the first buffer and 9/6 in the second bring rise and fall within 1 ps
at tt and ss on that bench.
