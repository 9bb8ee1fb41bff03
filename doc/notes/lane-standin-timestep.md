# Behavioural stand-ins next to transistor blocks

## What failed

During the read bring-up, two mixes of behavioural and transistor blocks stopped in ngspice with
"timestep too small": the transistor slicers driving the XSPICE stand-in of rx_deser2 (at 2.1 ns),
and the behavioural delay line (a lossless line and smooth B sources) driving the transistor
slicers and deserialiser (at 6.6 ns, reported at en_pu). The all-behavioural run and the
all-transistor run both ran to the end.

## Fix

The bring-up order was changed so that rx_deser2 became transistors before the slicers. The mix with
only the delay line behavioural was not made to run, so that step of the bring-up is recorded as not
closed; the next step is the all-transistor lane, which closed.
