ser8to4 synthesised netlist: clocks through 200 ohm, reset, deemph and words through kit inverters, d and d_tap into 1 fF loads
.include header.spice
.include cells.spice
.include ser8to4_stimulus.spice

* SUPPLY
* The supply ramps up with every node at 0 V, because a DC operating point of the flops does not converge.
vsupply vdd 0 pwl(0 0 100p {vdd})

* CLOCKS
vclk_word clk_word_source 0 pulse(0 {vdd} {clock_start-source_edge/2} {source_edge} {source_edge} {word_period/2-source_edge} {word_period})
vclk_ser clk_ser_source 0 pulse(0 {vdd} {clock_start-source_edge/2} {source_edge} {source_edge} {ser_period/2-source_edge} {ser_period})
Rclk_word clk_word_source clk_word 200
Rclk_ser clk_ser_source clk_ser 200

* RESET, MODE AND WORD
Xreset_buffer 0 vdd reset_source rst_n INVx1_ASAP7_75t_L
Xdeemph_buffer 0 vdd deemph_source deemph INVx1_ASAP7_75t_L
Xword0_buffer 0 vdd word0_source word0 INVx1_ASAP7_75t_L
Xword1_buffer 0 vdd word1_source word1 INVx1_ASAP7_75t_L
Xword2_buffer 0 vdd word2_source word2 INVx1_ASAP7_75t_L
Xword3_buffer 0 vdd word3_source word3 INVx1_ASAP7_75t_L
Xword4_buffer 0 vdd word4_source word4 INVx1_ASAP7_75t_L
Xword5_buffer 0 vdd word5_source word5 INVx1_ASAP7_75t_L
Xword6_buffer 0 vdd word6_source word6 INVx1_ASAP7_75t_L
Xword7_buffer 0 vdd word7_source word7 INVx1_ASAP7_75t_L

* DEVICE UNDER TEST
Xser clk_word clk_ser rst_n deemph word0 word1 word2 word3 word4 word5 word6 word7 d0 d1 d2 d3
+ d_tap0 d_tap1 d_tap2 d_tap3 vdd 0 ser8to4

* MUX LATCH INPUTS
Cload0 d0 0 1f
Cload1 d1 0 1f
Cload2 d2 0 1f
Cload3 d3 0 1f
Cload_tap0 d_tap0 0 1f
Cload_tap1 d_tap1 0 1f
Cload_tap2 d_tap2 0 1f
Cload_tap3 d_tap3 0 1f

* A long run of equal steps leaves the simulator's time a few hundred ulps short of a later source
* corner, and ngspice then forces a step of that size, which cannot converge. minbreak lets it treat
* a corner within 1 fs as reached.
.option klu minbreak=1e-15
.tran {step_cap} {stop_time} 0 {step_cap} uic

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata ser8to4_wave.txt v(clk_word) v(clk_ser) v(word0) v(word2) v(d0) v(d1) v(d2) v(d3) v(d_tap0) v(d_tap1) v(d_tap2) v(d_tap3) v(vdd)
.endc

.end
