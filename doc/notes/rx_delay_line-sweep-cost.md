# Delay sweep CPU time

The sweep runs one transient per code. Three things made it slow.

- Each code's operating point took about 300 Newton iterations of gmin stepping, as the 28-inverter chain does not converge from zero. A `.nodeset` helped only the first code. The deck now starts each transient from `.ic` levels with `uic` and lets the nodes it does not list settle for 40 ps, which moves the delays by less than 0.05 ps.
- With 4 ps steps the ff runs needed 37 Newton iterations a time point and took longer than with 2 ps. The deck uses 2 ps steps. Against 1 ps steps this reads up to 0.7 ps long, growing smoothly with the code.
- The two rx_slicer netlists as loads added half the devices. Each strobe drives one inverter with 1 fF instead.

The deck still takes 105 to 215 s of CPU a corner on this machine, which was running four other simulations at the time, against 60 s wanted. The time is in the 118 devices of the line: every code costs its delay plus about 200 ps of simulated time, at about 2.3 s of CPU a nanosecond at ss. Only a leaner line would bring it under 60 s.
