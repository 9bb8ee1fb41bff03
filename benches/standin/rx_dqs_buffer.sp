.subckt rx_dqs_buffer pad gate out vdd vss
Bgated raw vss V = (v(pad) > 0.35 && v(gate) > 0.35) ? 0.7 : 0
Rout raw out 1k
Cout out vss 10f
.ends
