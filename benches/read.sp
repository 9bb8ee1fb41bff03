tolzq read lane: DRAM model through the channel into the DQ slicers, strobe path and deserialiser
.include header.spice
.include standins.spice
.include cells.spice
.include root/circuits/tx_driver.sp
.include root/benches/channel.sp
.include root/benches/dram.sp
.include stimulus.spice

* SUPPLIES
Vrx vdd_rx 0 PWL(0 0 100p {vdd})

* DRAM AND CHANNELS
Xdram_dq dq_src dram_en dram_dq dram_port
Xdram_a agg_a_src dram_en dram_a dram_port
Xdram_b agg_b_src dram_en dram_b dram_port
Xdram_dqs dqs_src dram_en dram_dqs dram_port
Xchannel dram_a dram_dq dram_b pad_a dq pad_b channel3
Xstrobe_channel dram_dqs dqs channel1
Xpad_a pad_a vdd_rx 0 pad_esd
Xpad_b pad_b vdd_rx 0 pad_esd

* DQ PIN, WRITE DRIVER PARKED
Xpad_dq dq vdd_rx 0 pad_esd
Xpredriver_dq 0 en_pu en_pd gpu_dq gpd_dq vdd_rx 0 tx_predriver
Xdriver_dq gpu_dq gpd_dq gpu_dq gpd_dq lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpu6 lpu7 lpu8 lpdb0 lpdb1 lpdb2 lpdb3 lpdb4 lpdb5 lpdb6 lpdb7 lpdb8
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 dq vdd_rx 0 tx_driver

* DQS PIN, WRITE DRIVER PARKED
Xpad_dqs dqs vdd_rx 0 pad_esd
Xpredriver_dqs 0 en_pu en_pd gpu_dqs gpd_dqs vdd_rx 0 tx_predriver
Xdriver_dqs gpu_dqs gpd_dqs gpu_dqs gpd_dqs lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpu6 lpu7 lpu8 lpdb0 lpdb1 lpdb2 lpdb3 lpdb4 lpdb5 lpdb6 lpdb7 lpdb8
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 dqs vdd_rx 0 tx_driver

* RECEIVER
Rgate gate_src gate 200
Xvref vref vdd_rx 0 rx_vref
Xslicer_even dq vref dqs_d q_even q_even_b vdd_rx 0 rx_slicer dvt={dvt_plus}
Xslicer_odd dq vref dqs_db q_odd q_odd_b vdd_rx 0 rx_slicer dvt={dvt_minus}
Xstrobe dqs gate dqs_int vdd_rx 0 rx_dqs_buffer
Xdelay dqs_int c0 c1 c2 c3 c4 c5 c6 rate_half dqs_d dqs_db vdd_rx 0 rx_delay_line
Xdeser dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd_rx 0 rx_deser2

.options klu minbreak=1e-15
.tran {tstep} {tstop} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata read.txt v(clk_rd) v(r0) v(r1) v(r2) v(r3) v(dq) v(dqs) v(dqs_d) v(dqs_db) v(gate) v(vref)
.endc
.end
