.subckt rx_delay_line in c0 c1 c2 c3 c4 c5 c6 rate_half out outb vdd vss
* a lossless line stands in for the delay; the code is ignored and standin_delay is used
Bdrive a vss V = v(in)
Rsource a line_in 50
Tdelay line_in vss line_out vss z0=50 td={standin_delay}
Rload line_out vss 50
Bout out_raw vss V = 0.35 * (1 + tanh(60 * (v(line_out) - 0.175)))
Boutb outb_raw vss V = 0.35 * (1 - tanh(60 * (v(line_out) - 0.175)))
Rout out_raw out 1k
Routb outb_raw outb 1k
Cout out vss 5f
Coutb outb vss 5f
.ends
