* tx_phase_buffer: the four quarter-rate phases buffered onto the lines that every mux shares
* Pins: ph_in0..ph_in3 (in, 2 GHz, 0/90/180/270 degrees), ph0..ph3 (out), vdd, vss
* Function: ph<k> = ph_in<k>, one kit buffer a phase; the DQ, DQ tap, DQS and DQS tap muxes hang on ph0..ph3
* At tt (lane bench, four tx_mux4 as load): see doc/lane.md, phase edges and delay
.subckt tx_phase_buffer ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 vdd vss

* PHASE BUFFERS
Xbuffer0 vss vdd ph_in0 ph0 BUFx4f_ASAP7_75t_L $ four muxes, about 9 fF of gates and wire a line
Xbuffer1 vss vdd ph_in1 ph1 BUFx4f_ASAP7_75t_L $ as Xbuffer0
Xbuffer2 vss vdd ph_in2 ph2 BUFx4f_ASAP7_75t_L $ as Xbuffer0
Xbuffer3 vss vdd ph_in3 ph3 BUFx4f_ASAP7_75t_L $ as Xbuffer0

* WIRE LOAD
* A phase line runs past four muxes, so it carries four local wire loads
Cph0 ph0 vss {4*cwire}
Cph1 ph1 vss {4*cwire}
Cph2 ph2 vss {4*cwire}
Cph3 ph3 vss {4*cwire}
Cph_in0 ph_in0 vss {cwire}
Cph_in1 ph_in1 vss {cwire}
Cph_in2 ph_in2 vss {cwire}
Cph_in3 ph_in3 vss {cwire}
.ends tx_phase_buffer
