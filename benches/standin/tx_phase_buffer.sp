.subckt tx_phase_buffer ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 vdd vss
* each phase passes through, with a small series resistance
Rph0 ph_in0 ph0 10
Rph1 ph_in1 ph1 10
Rph2 ph_in2 ph2 10
Rph3 ph_in3 ph3 10
.ends
