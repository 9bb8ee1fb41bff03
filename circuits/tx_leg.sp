.subckt tx_leg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss params: half=0

* PULL-UP GATE
* One NAND2 of gpu and en_pu drives the gates of all five pull-up segments. The stack pulls the
* gate down through a ramp resistor, and the resistor with the segments' gate capacitance sets the
* pad edge. The gpu PMOS turns the segments off fast, straight on the gate.
Npg_p pg gpu vdd vdd pmos_lvt l=20n nfin={ceil(23/(1+half))} $ fast turn-off, an eighth of the segment fins
Npg_q pg en_pu vdd vdd pmos_lvt l=20n nfin=1 $ holds the gate off when disabled
Npg_n pg_ramp gpu pg_stack vss nmos_lvt l=20n nfin={ceil(12/(1+half))} $ sized with the ramp resistor for the pad edge
Npg_m pg_stack en_pu vss vss nmos_lvt l=20n nfin={ceil(12/(1+half))} $ matches the switching device
Rpg_ramp pg_ramp pg {2000*(1+half)*rspread}

* PULL-DOWN GATE
* A NOR2 of gpd and en_pd_b, with the enable at the top of the PMOS stack and the same ramp
* scheme. The PMOS stack is wider than the pull-up's NMOS stack so that both gates start their
* ramps together, and the larger resistor matches the smaller NMOS gate load.
Nng_p ng_stack en_pd_b vdd vdd pmos_lvt l=20n nfin={ceil(32/(1+half))} $ matches the switching device
Nng_q ng_ramp gpd ng_stack vdd pmos_lvt l=20n nfin={ceil(32/(1+half))} $ ramp start matched to the pull-up
Nng_n ng gpd vss vss nmos_lvt l=20n nfin={ceil(20/(1+half))} $ fast turn-off, a sixth of the segment fins
Nng_m ng en_pd_b vss vss nmos_lvt l=20n nfin=1 $ holds the gate off when disabled
Rng_ramp ng_ramp ng {4200*(1+half)*rspread}

* EDGE LOAD
* Each gate carries a capacitor that is switched in while trim bit 3 of its side is clear. A low
* code means fast FinFETs, so the load slows the edge where the plain RC ramp is fastest and
* narrows the spread of the pad edge over the corners. The switches pass only the lower (pull-up)
* or upper (pull-down) part of the gate swing, which is where the segments turn on. A 1 Mohm
* resistor keeps a switched-off load from floating, which would stall the operating point, and is
* far too slow to load the gate within an edge.
Nsp pg_extra tpb3 pg vss nmos_lvt l=20n nfin={ceil(8/(1+half))} $ strong enough that the load follows the gate
Cpu_edge pg_extra vss {5e-15/(1+half)*cspread}
Rpg_extra pg_extra pg {1e6*(1+half)*rspread}
Nsn ng_extra tn3 ng vdd pmos_lvt l=20n nfin={ceil(8/(1+half))} $ strong enough that the load follows the gate
Cpd_edge ng_extra vss {1.8e-15/(1+half)*cspread}
Rng_extra ng_extra ng {1e6*(1+half)*rspread}

* PULL-UP SEGMENTS
* Every segment switches with the leg, and a static switch from the rail to its FinFET selects it
* by trim bit. The switch must stay on the rail side, because between the FinFET and the resistor
* the channels of the nine legs would add about 300 fF to the pad at code 15. The base is 15.67 LSB
* so that codes 0 to 15 span 0.72 to 1.42 of code 6, which the resistors put at 240 ohm at tt. The
* half-strength leg halves the fins and doubles the resistors, so every fin count is even.
Npu_base pu_base_drain pg vdd vdd pmos_lvt l=20n nfin={94/(1+half)} $ base, 15.67 LSB
Npu0 pu0_drain pg pu0_source vdd pmos_lvt l=20n nfin={6/(1+half)} $ LSB, 4 fins would leave the share near 60%
Npu1 pu1_drain pg pu1_source vdd pmos_lvt l=20n nfin={12/(1+half)} $ 2 LSB
Npu2 pu2_drain pg pu2_source vdd pmos_lvt l=20n nfin={24/(1+half)} $ 4 LSB
Npu3 pu3_drain pg pu3_source vdd pmos_lvt l=20n nfin={48/(1+half)} $ 8 LSB
Nsu0 pu0_source tpb0 vdd vdd pmos_lvt l=20n nfin={24/(1+half)} $ static, four times the segment keeps the share near 69%
Nsu1 pu1_source tpb1 vdd vdd pmos_lvt l=20n nfin={48/(1+half)} $ static, four times the segment
Nsu2 pu2_source tpb2 vdd vdd pmos_lvt l=20n nfin={96/(1+half)} $ static, four times the segment
Nsu3 pu3_source tpb3 vdd vdd pmos_lvt l=20n nfin={192/(1+half)} $ static, four times the segment
Rpu_base pu_base_drain pad {250.5*(1+half)*rspread}
Rpu0 pu0_drain pad {3581*(1+half)*rspread}
Rpu1 pu1_drain pad {1790.5*(1+half)*rspread}
Rpu2 pu2_drain pad {895.25*(1+half)*rspread}
Rpu3 pu3_drain pad {447.625*(1+half)*rspread}

* PULL-DOWN SEGMENTS
Npd_base pd_base_drain ng vss vss nmos_lvt l=20n nfin={62/(1+half)} $ base, 15.5 LSB
Npd0 pd0_drain ng pd0_source vss nmos_lvt l=20n nfin={4/(1+half)} $ LSB, fewest even fins with the share above 60%
Npd1 pd1_drain ng pd1_source vss nmos_lvt l=20n nfin={8/(1+half)} $ 2 LSB
Npd2 pd2_drain ng pd2_source vss nmos_lvt l=20n nfin={16/(1+half)} $ 4 LSB
Npd3 pd3_drain ng pd3_source vss nmos_lvt l=20n nfin={32/(1+half)} $ 8 LSB
Nsd0 pd0_source tn0 vss vss nmos_lvt l=20n nfin={24/(1+half)} $ static, six times the segment keeps the share near 67%
Nsd1 pd1_source tn1 vss vss nmos_lvt l=20n nfin={48/(1+half)} $ static, six times the segment
Nsd2 pd2_source tn2 vss vss nmos_lvt l=20n nfin={96/(1+half)} $ static, six times the segment
Nsd3 pd3_source tn3 vss vss nmos_lvt l=20n nfin={192/(1+half)} $ static, six times the segment
Rpd_base pd_base_drain pad {240*(1+half)*rspread}
Rpd0 pd0_drain pad {3473*(1+half)*rspread}
Rpd1 pd1_drain pad {1736.5*(1+half)*rspread}
Rpd2 pd2_drain pad {868.25*(1+half)*rspread}
Rpd3 pd3_drain pad {434.125*(1+half)*rspread}

* WIRE LOAD
Cpg pg vss {cwire}
Cpg_ramp pg_ramp vss {cwire}
Cpg_stack pg_stack vss {cwire}
Cpg_extra pg_extra vss {cwire}
Cng ng vss {cwire}
Cng_ramp ng_ramp vss {cwire}
Cng_stack ng_stack vss {cwire}
Cng_extra ng_extra vss {cwire}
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
