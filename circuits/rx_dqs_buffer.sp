* rx_dqs_buffer: DQS pad receiver and strobe gate
* Pins: pad (in, DQS pad), gate (in, high while a read burst's strobe is expected), out (out, to
* rx_delay_line)
* Function: out = pad AND gate, sliced at about vdd/2
* At tt: pad to the delay line's out at code 0, through this buffer, 36.4 ps rising and 37.4 ps
* falling at full rate (benches/delay_line.sp, schematic)
.subckt rx_dqs_buffer pad gate out vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* PAD RECEIVER AND GATE
* out = pad AND gate, so a shut gate forces out low whatever the undriven pad does
Npad_up pad_b pad vdd vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ equal to the 6-fin stack, which puts the trip point at vdd/2
Ngate_up pad_b gate vdd vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ holds pad_b high while the gate is shut
Npad_down pad_b pad stack vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ pad next to the output so the stack node is already low when the pad rises
Ngate_down stack gate vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ matched to Npad_down for a centred trip point

* OUTPUT
* The delay line's input carries up to about 6.5 fF of fine load at full rate and 16 fF at half rate
Nout_up out pad_b vdd vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ drives the fine load with the same rise and fall as the delay line's mux inverter
Nout_down out pad_b vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ 6 to 8 balances rise and fall into the fine load at ss and ff

* WIRE LOAD
Cw_pad_b pad_b vss {cwire}
Cw_stack stack vss {cwire}
Cw_out out vss {cwire}

.ends rx_dqs_buffer
