.subckt rx_deser2 dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd vss
Ain [dqs_d dqs_db gate q_even q_odd] [rise fall open even odd] standin_adc
* reset only once the gate has been shut longer than the strobe path's delay
Alate open open_late standin_reset_delay
Ashut open_late shut standin_inv
Aedge_even rise rise_late standin_late
Aedge_odd fall fall_late standin_late
* div counts strobe cycles: 0 for r0 and r1, 1 for r2 and r3
Adiv next_div fall_late null shut div div_b standin_dff
Anext div next_div standin_inv
Xmux_a0 div a0 even a0_next standin_mux
Xmux_a2 div even a2 a2_next standin_mux
Xmux_a1 div a1 odd a1_next standin_mux
Afa0 a0_next rise_late null shut a0 null standin_dff
Afa2 a2_next rise_late null shut a2 null standin_dff
Afa1 a1_next fall_late null shut a1 null standin_dff
Xmux_o0 div a0 o0 o0_next standin_mux
Xmux_o1 div a1 o1 o1_next standin_mux
Xmux_o2 div a2 o2 o2_next standin_mux
Xmux_o3 div odd o3 o3_next standin_mux
Afo0 o0_next fall_late null shut o0 null standin_dff
Afo1 o1_next fall_late null shut o1 null standin_dff
Afo2 o2_next fall_late null shut o2 null standin_dff
Afo3 o3_next fall_late null shut o3 null standin_dff
Aclk div_b clk_rd_d standin_clock
Aout [o0 o1 o2 o3 clk_rd_d] [r0 r1 r2 r3 clk_rd] standin_dac
.model standin_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model standin_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model standin_dff d_dff(clk_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model standin_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_late d_buffer(rise_delay=50e-12 fall_delay=50e-12)
.model standin_clock d_buffer(rise_delay=150e-12 fall_delay=150e-12)
.model standin_reset_delay d_buffer(rise_delay=1e-12 fall_delay=650e-12)
.ends

.subckt standin_mux select one zero out
Anot select select_b standin_mux_inv
Aone [select one] pick_one standin_mux_and
Azero [select_b zero] pick_zero standin_mux_and
Aor [pick_one pick_zero] out standin_mux_or
.model standin_mux_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_mux_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model standin_mux_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends
