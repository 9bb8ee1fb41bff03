* tx_predriver: gate drive for the driver legs, non-inverting on both outputs
.subckt tx_predriver in en_pu en_pd gpu gpd vdd vss params: legs=8.5
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* INPUT
Nin_p in_b in vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ input load kept as the mux output buffer was sized for
Nin_n in_b in vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ input load kept as the mux output buffer was sized for

* ENABLE
Nen_p en_pu_b en_pu vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, minimum
Nen_n en_pu_b en_pu vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, minimum

* PULL-UP PATH
* Four stages at a fan-out near four, with no interlock against the pull-down path. Each leg's
* gates overlap by design, so both paths only need to arrive together. The two paths are matched
* at ss, where the PMOS is weakest, and stay within 2 ps of each other at tt and ff. With legs=1
* and one unit leg the gates arrive about 3 ps early at ss, and with legs=0.6 within 2 ps.
Npu_s1 pu_stack en_pu_b vdd vdd pmos_lvt l=20n nfin=24 adej={24*fin_area} asej={24*fin_area} pdej={24*fin_edge} psej={24*fin_edge} $ static, twice the switching device
Npu_s2 pu_a in_b pu_stack vdd pmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ NOR2 rise, matched to the pull-down path's NAND2
Npu_s3 pu_a in_b vss vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ NOR2 fall, sets gpu's falling edge at ss on the pull-down path's
Npu_s4 pu_a en_pu_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, holds gpu low when disabled
Npu_b_p pu_b pu_a vdd vdd pmos_lvt l=20n nfin={ceil(20*legs/8.5)} adej={(ceil(20*legs/8.5))*fin_area} asej={(ceil(20*legs/8.5))*fin_area} pdej={(ceil(20*legs/8.5))*fin_edge} psej={(ceil(20*legs/8.5))*fin_edge} $ fan-out of four into the output stage
Npu_b_n pu_b pu_a vss vss nmos_lvt l=20n nfin={ceil(16*legs/8.5)} adej={(ceil(16*legs/8.5))*fin_area} asej={(ceil(16*legs/8.5))*fin_area} pdej={(ceil(16*legs/8.5))*fin_edge} psej={(ceil(16*legs/8.5))*fin_edge} $ fan-out of four into the output stage
Ngpu_p gpu pu_b vdd vdd pmos_lvt l=20n nfin={ceil(80*legs/8.5)} adej={(ceil(80*legs/8.5))*fin_area} asej={(ceil(80*legs/8.5))*fin_area} pdej={(ceil(80*legs/8.5))*fin_edge} psej={(ceil(80*legs/8.5))*fin_edge} $ about 680 fins of leg inputs, 12 ps edge at tt
Ngpu_n gpu pu_b vss vss nmos_lvt l=20n nfin={ceil(64*legs/8.5)} adej={(ceil(64*legs/8.5))*fin_area} asej={(ceil(64*legs/8.5))*fin_area} pdej={(ceil(64*legs/8.5))*fin_edge} psej={(ceil(64*legs/8.5))*fin_edge} $ about 680 fins of leg inputs, 11 ps edge at tt

* PULL-DOWN PATH
Npd_s1 pd_a in_b vdd vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ NAND2 rise
Npd_s2 pd_a en_pd vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, holds gpd high when disabled
Npd_s3 pd_a in_b pd_stack vss nmos_lvt l=20n nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_edge} psej={10*fin_edge} $ NAND2 fall
Npd_s4 pd_stack en_pd vss vss nmos_lvt l=20n nfin=20 adej={20*fin_area} asej={20*fin_area} pdej={20*fin_edge} psej={20*fin_edge} $ static, twice the switching device
Npd_b_p pd_b pd_a vdd vdd pmos_lvt l=20n nfin={ceil(20*legs/8.5)} adej={(ceil(20*legs/8.5))*fin_area} asej={(ceil(20*legs/8.5))*fin_area} pdej={(ceil(20*legs/8.5))*fin_edge} psej={(ceil(20*legs/8.5))*fin_edge} $ as the pull-up path
Npd_b_n pd_b pd_a vss vss nmos_lvt l=20n nfin={ceil(16*legs/8.5)} adej={(ceil(16*legs/8.5))*fin_area} asej={(ceil(16*legs/8.5))*fin_area} pdej={(ceil(16*legs/8.5))*fin_edge} psej={(ceil(16*legs/8.5))*fin_edge} $ as the pull-up path
Ngpd_p gpd pd_b vdd vdd pmos_lvt l=20n nfin={ceil(80*legs/8.5)} adej={(ceil(80*legs/8.5))*fin_area} asej={(ceil(80*legs/8.5))*fin_area} pdej={(ceil(80*legs/8.5))*fin_edge} psej={(ceil(80*legs/8.5))*fin_edge} $ about 610 fins of leg inputs, 12 ps edge at tt
Ngpd_n gpd pd_b vss vss nmos_lvt l=20n nfin={ceil(64*legs/8.5)} adej={(ceil(64*legs/8.5))*fin_area} asej={(ceil(64*legs/8.5))*fin_area} pdej={(ceil(64*legs/8.5))*fin_edge} psej={(ceil(64*legs/8.5))*fin_edge} $ about 610 fins of leg inputs, 11 ps edge at tt

* WIRE LOAD
Cin_b in_b vss {cwire}
Cen_pu_b en_pu_b vss {cwire}
Cpu_stack pu_stack vss {cwire}
Cpu_a pu_a vss {cwire}
Cpu_b pu_b vss {cwire}
Cpd_stack pd_stack vss {cwire}
Cpd_a pd_a vss {cwire}
Cpd_b pd_b vss {cwire}
Cgpu gpu vss {cwire}
Cgpd gpd vss {cwire}
.ends tx_predriver
