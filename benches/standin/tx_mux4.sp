.subckt tx_mux4 d0 d1 d2 d3 ph0 ph1 ph2 ph3 out vdd vss
Ain [d0 d1 d2 d3 ph0 ph1 ph2 ph3] [e0 e1 e2 e3 p0 p1 p2 p3] standin_adc
* retime latch for bit k is transparent on phi_k; bit k leaves in window k+2
Al0 e0 p0 null null l0 null standin_latch
Al1 e1 p1 null null l1 null standin_latch
Al2 e2 p2 null null l2 null standin_latch
Al3 e3 p3 null null l3 null standin_latch
An0 p0 n0 standin_inv
An1 p1 n1 standin_inv
An2 p2 n2 standin_inv
An3 p3 n3 standin_inv
Aw0 [l0 p2 n3] s0 standin_and
Aw1 [l1 p3 n0] s1 standin_and
Aw2 [l2 p0 n1] s2 standin_and
Aw3 [l3 p1 n2] s3 standin_and
Aor [s0 s1 s2 s3] o standin_or
Aout [o] [out_ideal] standin_dac
Rout out_ideal out 100
Cout out vss 5f
.model standin_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model standin_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model standin_latch d_dlatch(data_delay=5e-12 enable_delay=5e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model standin_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model standin_and d_and(rise_delay=2e-12 fall_delay=2e-12)
.model standin_or d_or(rise_delay=2e-12 fall_delay=2e-12)
.ends
