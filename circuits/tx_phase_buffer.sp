* tx_phase_buffer: buffers of the four quarter-rate phase lines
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
