.subckt rx_slicer in vref clk q qb vdd vss params: dvt=0
Bcompare decision vss V = v(in) > v(vref) ? 0.7 : 0
Ain [decision clk] [d c] standin_adc
Aff d c null null qd qbd standin_dff
Aout [qd qbd] [q qb] standin_dac
Cq q vss 1f
Cqb qb vss 1f
Cin in vss 0.5f
.model standin_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
.model standin_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.model standin_dff d_dff(clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.ends
