.subckt tx_predriver in en_pu en_pd gpu gpd vdd vss params: legs=8.5
* gpu high turns the pull-up on, gpd low turns the pull-down on
Bpu pu_raw vss V = (v(in) > 0.35 && v(en_pu) > 0.35) ? 0.7 : 0
Bpd pd_raw vss V = (v(in) > 0.35 || v(en_pd) < 0.35) ? 0.7 : 0
Rpu pu_raw gpu 100
Rpd pd_raw gpd 100
Cpu gpu vss 50f
Cpd gpd vss 50f
Cin in vss 1f
.ends
