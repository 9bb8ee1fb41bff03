.subckt tx_predriver in en_pu en_pd gpu gpd vdd vss

* INPUT
Nin_p in_b in vdd vdd pmos_lvt l=20n nfin=4 $ input load of one small inverter for the mux
Nin_n in_b in vss vss nmos_lvt l=20n nfin=4 $ input load of one small inverter for the mux

* ENABLE
Nen_p en_pu_b en_pu vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nen_n en_pu_b en_pu vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* PULL-UP INTERLOCK
* pu_set = in and en_pu and gpd high. The last-arriving input, pd_b, is next to the output.
* The duty corrector's switched loads go on pu_set and pd_set. Each node is slow only on its
* turn-on edge, so a load there moves one pad edge and leaves the interlock timing alone.
Npu_set_p1 pu_set_s1 en_pu_b vdd vdd pmos_lvt l=20n nfin=6 $ three-high stack, slow rise is the turn-on
Npu_set_p2 pu_set_s2 in_b pu_set_s1 vdd pmos_lvt l=20n nfin=6 $ three-high stack, slow rise is the turn-on
Npu_set_p3 pu_set pd_b pu_set_s2 vdd pmos_lvt l=20n nfin=6 $ three-high stack, slow rise is the turn-on
Npu_set_n1 pu_set en_pu_b vss vss nmos_lvt l=20n nfin=2 $ fast fall is the turn-off
Npu_set_n2 pu_set in_b vss vss nmos_lvt l=20n nfin=2 $ fast fall is the turn-off
Npu_set_n3 pu_set pd_b vss vss nmos_lvt l=20n nfin=2 $ fast fall is the turn-off

* PULL-DOWN INTERLOCK
* pd_set is low only for in low, en_pd high and gpu low. pu_b arrives last and is next to the output.
Npd_set_n1 pd_set_s1 en_pd vss vss nmos_lvt l=20n nfin=8 $ three-high stack, slow fall is the turn-on, matched to the pull-up path delay
Npd_set_n2 pd_set_s2 in_b pd_set_s1 vss nmos_lvt l=20n nfin=8 $ three-high stack, slow fall is the turn-on, matched to the pull-up path delay
Npd_set_n3 pd_set pu_b pd_set_s2 vss nmos_lvt l=20n nfin=8 $ three-high stack, slow fall is the turn-on, matched to the pull-up path delay
Npd_set_p1 pd_set en_pd vdd vdd pmos_lvt l=20n nfin=3 $ fast rise is the turn-off
Npd_set_p2 pd_set in_b vdd vdd pmos_lvt l=20n nfin=3 $ fast rise is the turn-off
Npd_set_p3 pd_set pu_b vdd vdd pmos_lvt l=20n nfin=3 $ fast rise is the turn-off

* BUFFERS
Npu_b_p pu_b pu_set vdd vdd pmos_lvt l=20n nfin=4 $ fan-out of four into the output stage
Npu_b_n pu_b pu_set vss vss nmos_lvt l=20n nfin=4 $ fan-out of four into the output stage
Ngpu_p gpu pu_b vdd vdd pmos_lvt l=20n nfin=16 $ 14 ps edge into the nine legs, about 18 fF
Ngpu_n gpu pu_b vss vss nmos_lvt l=20n nfin=16 $ 13 ps edge into the nine legs, about 18 fF
Npd_b_p pd_b pd_set vdd vdd pmos_lvt l=20n nfin=5 $ fan-out of four into the output stage
Npd_b_n pd_b pd_set vss vss nmos_lvt l=20n nfin=5 $ fan-out of four into the output stage
Ngpd_p gpd pd_b vdd vdd pmos_lvt l=20n nfin=16 $ 24 ps turn-off edge into the nine legs, about 27 fF
Ngpd_n gpd pd_b vss vss nmos_lvt l=20n nfin=20 $ 14 ps edge into the nine legs, about 27 fF

* WIRE LOAD
Cin_b in_b vss {cwire}
Cen_pu_b en_pu_b vss {cwire}
Cpu_set_s1 pu_set_s1 vss {cwire}
Cpu_set_s2 pu_set_s2 vss {cwire}
Cpu_set pu_set vss {cwire}
Cpd_set_s1 pd_set_s1 vss {cwire}
Cpd_set_s2 pd_set_s2 vss {cwire}
Cpd_set pd_set vss {cwire}
Cpu_b pu_b vss {cwire}
Cpd_b pd_b vss {cwire}
Cgpu gpu vss {cwire}
Cgpd gpd vss {cwire}
.ends tx_predriver
