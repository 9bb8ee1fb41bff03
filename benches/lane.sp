tolzq write lane: ser8to4, phase buffers, bit and tap muxes, predrivers, driver and pad into the channel and the DRAM input
.include header.spice
.include standins.spice
.include cells.spice
.include root/circuits/tx_driver.sp
.include root/benches/channel.sp
.include root/benches/dram.sp
.include stimulus.spice

* SUPPLIES
* vdq feeds the DQ path and the shared phase trim and buffers, so its charge is the lane's energy
Vdq vdd_dq 0 PWL(0 0 100p {vdd})
Vdqs vdd_dqs 0 PWL(0 0 100p {vdd})

* BENCH CLOCKS AND DATA, THROUGH THEIR SOURCE RESISTANCE
Rclk_word clk_word_src clk_word 100
Rclk_ser ph0_src clk_ser 100
Rph0 ph0_src ph_in0 100
Rph1 ph1_src ph_in1 100
Rph2 ph2_src ph_in2 100
Rph3 ph3_src ph_in3 100
Rrst_n rst_n_src rst_n 200
Rword0 word0_src word0 200
Rword1 word1_src word1 200
Rword2 word2_src word2 200
Rword3 word3_src word3 200
Rword4 word4_src word4 200
Rword5 word5_src word5 200
Rword6 word6_src word6 200
Rword7 word7_src word7 200

* PHASE TRIM AND PHASE LINES
* The phase codes are static levels from the stimulus, all at code 0
Xdcc ph_in0 ph_in1 ph_in2 ph_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6 p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6
+ p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6 ph_trim0 ph_trim1 ph_trim2 ph_trim3 vdd_dq 0 tx_dcc
Xphases ph_trim0 ph_trim1 ph_trim2 ph_trim3 ph0 ph1 ph2 ph3 vdd_dq 0 tx_phase_buffer

* WRITE PATH
Xser clk_word clk_ser rst_n deemph word0 word1 word2 word3 word4 word5 word6 word7 d0 d1 d2 d3
+ d_tap0 d_tap1 d_tap2 d_tap3 vdd_dq 0 ser8to4
Xmux d0 d1 d2 d3 ph0 ph1 ph2 ph3 mux_out vdd_dq 0 tx_mux4
Xmux_tap d_tap0 d_tap1 d_tap2 d_tap3 ph0 ph1 ph2 ph3 mux_tap_out vdd_dq 0 tx_mux4
Xpredriver mux_out en_pu en_pd gpu gpd vdd_dq 0 tx_predriver legs=7.5
Xpredriver_tap mux_tap_out en_pu en_pd gpu_tap gpd_tap vdd_dq 0 tx_predriver legs=1
Xdriver gpu gpd gpu_tap gpd_tap lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpu6 lpu7 lpu8 lpdb0 lpdb1 lpdb2 lpdb3 lpdb4 lpdb5 lpdb6 lpdb7 lpdb8
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 dq vdd_dq 0 tx_driver
Xpad dq vdd_dq 0 pad_esd

* DQS MUX ON THE SAME PHASE LINES
* It sends 1010 from its own supply, so the phase lines carry their real load. DQS has no tap mux,
* as its tap leg takes the bit gates. A predriver here with no driver behind it would switch its
* bare outputs in well under a picosecond, so the mux drives the predriver's input capacitance.
Xmux_dqs dqs_one 0 dqs_one 0 ph0 ph1 ph2 ph3 mux_dqs_out vdd_dqs 0 tx_mux4
Cmux_dqs_out mux_dqs_out 0 1f
Rdqs_one vdd_dqs dqs_one 1k

* CHANNEL, AGGRESSORS AND DRAM
Xchannel agg_a_near dq agg_b_near agg_a_far dram_dq agg_b_far channel3
Xdram dram_dq dram_write_load
Xagg_a agg_a_src agg_a_near aggressor_port
Xagg_b agg_b_src agg_b_near aggressor_port
Xload_a agg_a_far dram_write_load
Xload_b agg_b_far dram_write_load

* Gear integration, because with tx_dcc in the lane the trapezoidal rule at a 3 ps step stopped
* at ff with "timestep too small" (doc/notes/lane-ff-timestep.md)
.options klu minbreak=1e-15 method=gear
.tran {tstep} {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane.txt v(dq) v(dram_dq) i(vdq) v(mux_out) v(mux_tap_out) v(ph0) v(ph1)
.endc
.end
