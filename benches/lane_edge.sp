tolzq write edge: phase edge to pad delay and the incident edge at the pad
.include header.spice
.include standins.spice
.include cells.spice
.include root/circuits/tx_driver.sp
.include root/benches/channel.sp
.include root/benches/dram.sp
.include edge_stimulus.spice

Vdq vdd_dq 0 PWL(0 0 100p {vdd})

* BENCH CLOCKS AND NIBBLES, THROUGH THEIR SOURCE RESISTANCE
Rph0 ph0_src ph_in0 100
Rph1 ph1_src ph_in1 100
Rph2 ph2_src ph_in2 100
Rph3 ph3_src ph_in3 100
Rd0 d0_src d0 200
Rd1 d1_src d1 200
Rd2 d2_src d2 200
Rd3 d3_src d3 200
Rd_tap0 d_tap0_src d_tap0 200
Rd_tap1 d_tap1_src d_tap1 200
Rd_tap2 d_tap2_src d_tap2 200
Rd_tap3 d_tap3_src d_tap3 200

* WRITE PATH WITHOUT THE SERIALISER
Xdcc ph_in0 ph_in1 ph_in2 ph_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6 p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6
+ p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6 ph_trim0 ph_trim1 ph_trim2 ph_trim3 vdd_dq 0 tx_dcc
Xphases ph_trim0 ph_trim1 ph_trim2 ph_trim3 ph0 ph1 ph2 ph3 vdd_dq 0 tx_phase_buffer
Xmux d0 d1 d2 d3 ph0 ph1 ph2 ph3 mux_out vdd_dq 0 tx_mux4
Xmux_tap d_tap0 d_tap1 d_tap2 d_tap3 ph0 ph1 ph2 ph3 mux_tap_out vdd_dq 0 tx_mux4
Xpredriver mux_out en_pu en_pd gpu gpd vdd_dq 0 tx_predriver legs=7.5
Xpredriver_tap mux_tap_out en_pu en_pd gpu_tap gpd_tap vdd_dq 0 tx_predriver legs=1
Xdriver gpu gpd gpu_tap gpd_tap lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpu6 lpu7 lpu8 lpdb0 lpdb1 lpdb2 lpdb3 lpdb4 lpdb5 lpdb6 lpdb7 lpdb8
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 dq vdd_dq 0 tx_driver
Xpad dq vdd_dq 0 pad_esd

* QUIET NEIGHBOURS
Xchannel quiet_a dq quiet_b quiet_a_far dram_dq quiet_b_far channel3
Rquiet_a quiet_a 0 48
Rquiet_b quiet_b 0 48
Xdram dram_dq dram_write_load
Xload_a quiet_a_far dram_write_load
Xload_b quiet_b_far dram_write_load

.options klu minbreak=1e-15
.tran {tstep} {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane_edge.txt v(dq)
.endc
.end
