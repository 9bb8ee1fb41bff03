.subckt tx_dcc ph_in0 ph_in1 ph_in2 ph_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6 p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6 p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6 ph0 ph1 ph2 ph3 vdd vss
* each phase passes through at every code, with a small series resistance
Rph0 ph_in0 ph0 10
Rph1 ph_in1 ph1 10
Rph2 ph_in2 ph2 10
Rph3 ph_in3 ph3 10
.ends
