* rx_dqs_buffer: DQS pad receiver and strobe gate
.subckt rx_dqs_buffer pad gate out vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* PAD RECEIVER AND GATE
* out = pad AND gate, so a shut gate forces out low whatever the undriven pad does
Npad_up pad_b pad vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ equal to the 16-fin stack for a trip point near vdd/2; wide, so the slow edge from the channel meets a small load
Ngate_up pad_b gate vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, it only holds pad_b high while the gate is shut, so minimum to keep its junction off pad_b
Npad_down pad_b pad stack vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ pad next to the output so the stack node is already low when the pad rises
Ngate_down stack gate vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ matched to Npad_down for a centred trip point

* OUTPUT
* The delay line's input carries up to about 16 fF of fine load at full rate and 38 fF at half rate
Nout_up out pad_b vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ drives the fine loads, the fifteen entry gates and the mux gate of the delay line
Nout_down out pad_b vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ 16 to 12 gives the fine loads on in the same rising and falling steps

* WIRE LOAD
Cw_pad_b pad_b vss {cwire}
Cw_stack stack vss {cwire}
Cw_out out vss {cwire}

.ends rx_dqs_buffer
