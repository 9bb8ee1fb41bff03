* tx_phase_buffer: the four quarter-rate phases buffered onto the lines that every mux shares
* Pins: ph_in0..ph_in3 (in, 2 GHz, 0/90/180/270 degrees), ph0..ph3 (out), vdd, vss
* Function: ph<k> = ph_in<k>, one kit buffer a phase; the DQ, DQ tap and DQS muxes hang on ph0..ph3
* At tt (lane bench, 15 ps source edges behind 100 ohm): 8.6 ps rise and 7.9 ps fall (20-80%),
* 24.7 ps from the source's start, ph1 125.3 ps after ph0, 250.8 ps high time
.subckt tx_phase_buffer ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 vdd vss

* PHASE BUFFERS
Xbuffer0 vss vdd ph_in0 ph0 BUFx4f_ASAP7_75t_L $ three muxes of 1.31 fF each and their wire, about 4.4 fF a line
Xbuffer1 vss vdd ph_in1 ph1 BUFx4f_ASAP7_75t_L $ as Xbuffer0
Xbuffer2 vss vdd ph_in2 ph2 BUFx4f_ASAP7_75t_L $ as Xbuffer0
Xbuffer3 vss vdd ph_in3 ph3 BUFx4f_ASAP7_75t_L $ as Xbuffer0

* WIRE LOAD
* A phase line runs past three muxes, so it carries three local wire loads
Cph0 ph0 vss {3*cwire}
Cph1 ph1 vss {3*cwire}
Cph2 ph2 vss {3*cwire}
Cph3 ph3 vss {3*cwire}
Cph_in0 ph_in0 vss {cwire}
Cph_in1 ph_in1 vss {cwire}
Cph_in2 ph_in2 vss {cwire}
Cph_in3 ph_in3 vss {cwire}
.ends tx_phase_buffer
