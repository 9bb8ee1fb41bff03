* tx_leg: one driver leg, 240 ohm each side at VDDQ/2 (480 ohm with half=1)
.subckt tx_leg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss params: half=0
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* PULL-UP GATE
* Both segment gates swing rail to rail with no series resistor or load. On a rising edge pg and ng
* fall together, on a falling edge they rise together. The LVT thresholds lie well below VDDQ/2, so
* the side that turns on conducts before the other lets go and the output never floats. The overlap
* is bounded by the segment resistors to about 1.5 mA a leg for a few ps.
Npg_p pg gpu vdd vdd pmos_lvt l=20n nfin={ceil(32/(1+half))} adej={(ceil(32/(1+half)))*fin_area} asej={(ceil(32/(1+half)))*fin_area} pdej={(ceil(32/(1+half)))*fin_edge} psej={(ceil(32/(1+half)))*fin_edge} $ turn-off, 8 ps into the 94 to 184 segment fins
Npg_q pg en_pu vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ holds the gate off when disabled
Npg_n pg gpu pg_stack vss nmos_lvt l=20n nfin={ceil(48/(1+half))} adej={(ceil(48/(1+half)))*fin_area} asej={(ceil(48/(1+half)))*fin_area} pdej={(ceil(48/(1+half)))*fin_edge} psej={(ceil(48/(1+half)))*fin_edge} $ turn-on, leads the pull-down's turn-off by about 4 ps
Npg_m pg_stack en_pu vss vss nmos_lvt l=20n nfin={ceil(96/(1+half))} adej={(ceil(96/(1+half)))*fin_area} asej={(ceil(96/(1+half)))*fin_area} pdej={(ceil(96/(1+half)))*fin_edge} psej={(ceil(96/(1+half)))*fin_edge} $ static, twice the switching device so the stack costs little

* PULL-DOWN GATE
Nng_p ng_stack en_pd_b vdd vdd pmos_lvt l=20n nfin={ceil(96/(1+half))} adej={(ceil(96/(1+half)))*fin_area} asej={(ceil(96/(1+half)))*fin_area} pdej={(ceil(96/(1+half)))*fin_edge} psej={(ceil(96/(1+half)))*fin_edge} $ static, twice the switching device
Nng_q ng gpd ng_stack vdd pmos_lvt l=20n nfin={ceil(48/(1+half))} adej={(ceil(48/(1+half)))*fin_area} asej={(ceil(48/(1+half)))*fin_area} pdej={(ceil(48/(1+half)))*fin_edge} psej={(ceil(48/(1+half)))*fin_edge} $ turn-on, leads the pull-up's turn-off by about 4 ps
Nng_n ng gpd vss vss nmos_lvt l=20n nfin={ceil(24/(1+half))} adej={(ceil(24/(1+half)))*fin_area} asej={(ceil(24/(1+half)))*fin_area} pdej={(ceil(24/(1+half)))*fin_edge} psej={(ceil(24/(1+half)))*fin_edge} $ turn-off, half the turn-on so the pull-down lets go last
Nng_m ng en_pd_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ holds the gate off when disabled

* PULL-UP SEGMENTS
* Every segment switches with the leg, and a static switch from the rail to its FinFET selects it
* by trim bit. The switch must stay on the rail side, because between the FinFET and the resistor
* the channels of the nine legs would add about 300 fF to the pad at code 15. The base is 15.67 LSB
* so that codes 0 to 15 span 0.72 to 1.42 of code 6, which the resistors put at 240 ohm at tt. The
* half-strength leg halves the fins and doubles the resistors, so every fin count is even.
Npu_base pu_base_drain pg vdd vdd pmos_lvt l=20n nfin={94/(1+half)} adej={(94/(1+half))*fin_area} asej={(94/(1+half))*fin_area} pdej={(94/(1+half))*fin_edge} psej={(94/(1+half))*fin_edge} $ base, 15.67 LSB
Npu0 pu0_drain pg pu0_source vdd pmos_lvt l=20n nfin={6/(1+half)} adej={(6/(1+half))*fin_area} asej={(6/(1+half))*fin_area} pdej={(6/(1+half))*fin_edge} psej={(6/(1+half))*fin_edge} $ LSB, 4 fins would leave the share near 60%
Npu1 pu1_drain pg pu1_source vdd pmos_lvt l=20n nfin={12/(1+half)} adej={(12/(1+half))*fin_area} asej={(12/(1+half))*fin_area} pdej={(12/(1+half))*fin_edge} psej={(12/(1+half))*fin_edge} $ 2 LSB
Npu2 pu2_drain pg pu2_source vdd pmos_lvt l=20n nfin={24/(1+half)} adej={(24/(1+half))*fin_area} asej={(24/(1+half))*fin_area} pdej={(24/(1+half))*fin_edge} psej={(24/(1+half))*fin_edge} $ 4 LSB
Npu3 pu3_drain pg pu3_source vdd pmos_lvt l=20n nfin={48/(1+half)} adej={(48/(1+half))*fin_area} asej={(48/(1+half))*fin_area} pdej={(48/(1+half))*fin_edge} psej={(48/(1+half))*fin_edge} $ 8 LSB
Nsu0 pu0_source tpb0 vdd vdd pmos_lvt l=20n nfin={24/(1+half)} adej={(24/(1+half))*fin_area} asej={(24/(1+half))*fin_area} pdej={(24/(1+half))*fin_edge} psej={(24/(1+half))*fin_edge} $ static, four times the segment keeps the share near 69%
Nsu1 pu1_source tpb1 vdd vdd pmos_lvt l=20n nfin={48/(1+half)} adej={(48/(1+half))*fin_area} asej={(48/(1+half))*fin_area} pdej={(48/(1+half))*fin_edge} psej={(48/(1+half))*fin_edge} $ static, four times the segment
Nsu2 pu2_source tpb2 vdd vdd pmos_lvt l=20n nfin={96/(1+half)} adej={(96/(1+half))*fin_area} asej={(96/(1+half))*fin_area} pdej={(96/(1+half))*fin_edge} psej={(96/(1+half))*fin_edge} $ static, four times the segment
Nsu3 pu3_source tpb3 vdd vdd pmos_lvt l=20n nfin={192/(1+half)} adej={(192/(1+half))*fin_area} asej={(192/(1+half))*fin_area} pdej={(192/(1+half))*fin_edge} psej={(192/(1+half))*fin_edge} $ static, four times the segment
Rpu_base pu_base_drain pad {250.5*(1+half)*rspread}
Rpu0 pu0_drain pad {3581*(1+half)*rspread}
Rpu1 pu1_drain pad {1790.5*(1+half)*rspread}
Rpu2 pu2_drain pad {895.25*(1+half)*rspread}
Rpu3 pu3_drain pad {447.625*(1+half)*rspread}

* PULL-DOWN SEGMENTS
Npd_base pd_base_drain ng vss vss nmos_lvt l=20n nfin={62/(1+half)} adej={(62/(1+half))*fin_area} asej={(62/(1+half))*fin_area} pdej={(62/(1+half))*fin_edge} psej={(62/(1+half))*fin_edge} $ base, 15.5 LSB
Npd0 pd0_drain ng pd0_source vss nmos_lvt l=20n nfin={4/(1+half)} adej={(4/(1+half))*fin_area} asej={(4/(1+half))*fin_area} pdej={(4/(1+half))*fin_edge} psej={(4/(1+half))*fin_edge} $ LSB, fewest even fins with the share above 60%
Npd1 pd1_drain ng pd1_source vss nmos_lvt l=20n nfin={8/(1+half)} adej={(8/(1+half))*fin_area} asej={(8/(1+half))*fin_area} pdej={(8/(1+half))*fin_edge} psej={(8/(1+half))*fin_edge} $ 2 LSB
Npd2 pd2_drain ng pd2_source vss nmos_lvt l=20n nfin={16/(1+half)} adej={(16/(1+half))*fin_area} asej={(16/(1+half))*fin_area} pdej={(16/(1+half))*fin_edge} psej={(16/(1+half))*fin_edge} $ 4 LSB
Npd3 pd3_drain ng pd3_source vss nmos_lvt l=20n nfin={32/(1+half)} adej={(32/(1+half))*fin_area} asej={(32/(1+half))*fin_area} pdej={(32/(1+half))*fin_edge} psej={(32/(1+half))*fin_edge} $ 8 LSB
Nsd0 pd0_source tn0 vss vss nmos_lvt l=20n nfin={24/(1+half)} adej={(24/(1+half))*fin_area} asej={(24/(1+half))*fin_area} pdej={(24/(1+half))*fin_edge} psej={(24/(1+half))*fin_edge} $ static, six times the segment keeps the share near 67%
Nsd1 pd1_source tn1 vss vss nmos_lvt l=20n nfin={48/(1+half)} adej={(48/(1+half))*fin_area} asej={(48/(1+half))*fin_area} pdej={(48/(1+half))*fin_edge} psej={(48/(1+half))*fin_edge} $ static, six times the segment
Nsd2 pd2_source tn2 vss vss nmos_lvt l=20n nfin={96/(1+half)} adej={(96/(1+half))*fin_area} asej={(96/(1+half))*fin_area} pdej={(96/(1+half))*fin_edge} psej={(96/(1+half))*fin_edge} $ static, six times the segment
Nsd3 pd3_source tn3 vss vss nmos_lvt l=20n nfin={192/(1+half)} adej={(192/(1+half))*fin_area} asej={(192/(1+half))*fin_area} pdej={(192/(1+half))*fin_edge} psej={(192/(1+half))*fin_edge} $ static, six times the segment
Rpd_base pd_base_drain pad {240*(1+half)*rspread}
Rpd0 pd0_drain pad {3473*(1+half)*rspread}
Rpd1 pd1_drain pad {1736.5*(1+half)*rspread}
Rpd2 pd2_drain pad {868.25*(1+half)*rspread}
Rpd3 pd3_drain pad {434.125*(1+half)*rspread}

* WIRE LOAD
Cpg pg vss {cwire}
Cpg_stack pg_stack vss {cwire}
Cng ng vss {cwire}
Cng_stack ng_stack vss {cwire}
Cpu0_source pu0_source vss {cwire}
Cpu1_source pu1_source vss {cwire}
Cpu2_source pu2_source vss {cwire}
Cpu3_source pu3_source vss {cwire}
Cpd0_source pd0_source vss {cwire}
Cpd1_source pd1_source vss {cwire}
Cpd2_source pd2_source vss {cwire}
Cpd3_source pd3_source vss {cwire}
Cpu_base_drain pu_base_drain vss {cwire}
Cpu0_drain pu0_drain vss {cwire}
Cpu1_drain pu1_drain vss {cwire}
Cpu2_drain pu2_drain vss {cwire}
Cpu3_drain pu3_drain vss {cwire}
Cpd_base_drain pd_base_drain vss {cwire}
Cpd0_drain pd0_drain vss {cwire}
Cpd1_drain pd1_drain vss {cwire}
Cpd2_drain pd2_drain vss {cwire}
Cpd3_drain pd3_drain vss {cwire}
Cpad pad vss {cwire}
.ends tx_leg
