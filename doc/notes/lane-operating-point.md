# Lane operating point

## What failed

The first write-edge run (benches/lane_edge.sp at tt) spent more than five minutes in the DC
operating point and never reached the transient. tx_mux4's retime latches and the flops of ser8to4
are bistable, so gmin stepping failed, and source stepping with the channel's ladder attached did
not finish.

## Fix

Every lane deck now starts with `uic` and ramps its supplies and register levels from 0 V to vdd
in 100 ps (`SUPPLY_RAMP` in scripts/run_bench.py). Every node starts at 0 V, the latches fall into
some state as the supply comes up, and the first 0.5 ns before the first clock edge let them settle.
The same change fixed rx_vref: under `uic` with a fixed supply its split decoupling capacitors held
vref at vdd and let it fall towards VDDQ/2 with a 5 ns time constant, which gave three read errors
with behavioural slicers. With the ramp both capacitors start empty and vref follows vdd/2 from the
first picosecond.
