# CLOCKS
create_clock -name clk_word -period 1000 [get_ports clk_i]
create_clock -name clk_ser -period 500 [get_ports clk_ser]
create_clock -name clk_rd -period 500 [get_ports clk_rd_i]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONTROLLER PORTS
# The controller launches and captures on clk_word and is given 300 ps of each word period for its
# own flop and the route to the slice. An input changes 20 ps after the edge at the earliest, just
# below the clock-to-q of the kit's fastest flop at the fast corner (DFFHQNx1, 24 ps), and this one
# figure serves both corners. rst_ni only clears the logic's reset synchroniser, so it has no
# driving cell here.
set controller_inputs [get_ports {wr_word_i* wr_valid_i rd_en_i reg_addr_i* reg_wdata_i* reg_we_i rate_half_i idle_i}]
set controller_outputs [get_ports {rd_word_o* rd_valid_o reg_rdata_o* status_o* train_rd_o train_fixed_o}]
set_input_delay -max 300 -clock clk_word [concat $controller_inputs [get_ports rst_ni]]
set_input_delay -min 20 -clock clk_word [concat $controller_inputs [get_ports rst_ni]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $controller_inputs
set_output_delay -max 300 -clock clk_word $controller_outputs
set_output_delay -min 0 -clock clk_word $controller_outputs

# CIRCUIT PORTS
# Codes and enables act at the next rising clk_word edge, so the same 300 ps is kept for the route
# into each block. cmp_port launches the comparator's levels on the falling edge, and the same
# output delay then leaves them the 200 ps after that edge, so the bridge and replica have the rest
# of the half period to settle before the deciding edge. dec is captured on the falling edge after
# that edge, and a quarter period is allowed from the rising edge to dec. Every output drives 4 fF,
# a few kit gate inputs and their wire.
set circuit_outputs [get_ports {tx_en_o deemph_o legs_pu_o* legs_pd_o* pu_code_o* pd_code_o* phase_code*_o* rep_en_o rep_pu_code_o* rep_pd_code_o* bridge_tap_o* cmp_sel_o* cmp_chop_o det_en_o rd_delay_o* rd_gate_o rd_gate_ui_o*}]
set_output_delay -max 300 -clock clk_word $circuit_outputs
set_output_delay -min 0 -clock clk_word $circuit_outputs
set_input_delay -max 250 -clock clk_word [get_ports cmp_dec_i]
set_input_delay -min 0 -clock clk_word [get_ports cmp_dec_i]
set_load 4 [all_outputs]

# SERIALISER OUTPUTS
# Each nibble bit must settle within 125 ps of the clk_ser edge that launches it, which leaves 125 ps
# of setup to the tx_mux4 retime latch that closes 250 ps after that edge. Bits 1:0 leave on the
# rising edge and bits 3:2 on the falling edge. Hold at the latches depends on the phase lines'
# real delays and is judged in the lane.
set rising_nibble [get_ports {dq_d_o[0] dq_d_o[1] dq_d_tap_o[0] dq_d_tap_o[1] dqs_d_o[0] dqs_d_o[1]}]
set falling_nibble [get_ports {dq_d_o[2] dq_d_o[3] dq_d_tap_o[2] dq_d_tap_o[3] dqs_d_o[2] dqs_d_o[3]}]
set_output_delay -max 375 -clock clk_ser $rising_nibble
set_output_delay -min 0 -clock clk_ser $rising_nibble
set_output_delay -max 375 -clock clk_ser -clock_fall $falling_nibble
set_output_delay -min 0 -clock clk_ser -clock_fall $falling_nibble

# SERIALISER WORD
# ser8to4 reads word[3:2] and word[7:6] on the clk_ser fall 750 ps after the word's clk_word edge,
# not on the fall at 250 ps, where the nibble phase selects the held bits. The setup check moves to
# the later fall and the hold check stays at the launch edge.
set falling_flops [get_cells {u_ser_*.held_fall* u_ser_*.d_fall* u_ser_*.tap_fall*}]
set_multicycle_path -setup 2 -from [get_clocks clk_word] -to $falling_flops
set_multicycle_path -hold 1 -from [get_clocks clk_word] -to $falling_flops

# READ DATA
# rx_deser2 sets r[3:0] up 32.7 ps (ff) to 92.6 ps (ss) before the clk_rd edge that writes them in
# the schematic burst runs of benches/deser_burst.sp (Junction areas on the read path, Before and
# after). The least setup at ss alone is 88.2 ps, but one figure serves both corners, so at full
# rate the nibble arrives 467.3 ps after the previous clk_rd edge at the latest and changes
# 407.4 ps after it at the earliest. Note that those runs load r[3:0] with 0.5 fF, not with the
# FIFO. Its own buffers are to drive the FIFO, so the port has no driving cell.
set_input_delay -max 467.3 -clock clk_rd [get_ports rd_nibble_i*]
set_input_delay -min 407.4 -clock clk_rd [get_ports rd_nibble_i*]

# CLOCK CROSSING
# clk_rd comes from the read strobe and has no phase relation to clk_word. The Gray write pointer
# must reach the synchroniser within one clk_rd period, so that the synchroniser sees the old or
# the new pointer, and a FIFO entry is read two clk_word edges after its pointer is first sampled,
# so a word period is a safe bound for the entries. Hold across the crossing is not timed.
set_max_delay 1000 -from [get_clocks clk_rd] -to [get_clocks clk_word]
set_max_delay 500 -from [get_cells *write_gray_q*] -to [get_cells *write_gray_meta_q*]
set_false_path -hold -from [get_clocks clk_rd] -to [get_clocks clk_word]

# RESET
# rst_ni is asserted asynchronously and released through tolzq_logic's two reset flops on clk_word,
# so the port is not timed and the recovery and removal checks start at those flops. clk_rd is
# stopped while the reset is low and until the first read, because rx_deser2 is held in reset
# while the DQS gate is shut.
set_false_path -from [get_ports rst_ni]
set_false_path -from [get_cells u_logic.rst_sync_n*] -to [get_clocks clk_rd]
