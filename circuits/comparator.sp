* comparator: chopped StrongARM for the ZQ and duty calibration
.subckt comparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd vss params: dvt=0
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* CONTROL INVERSES
Nsel0_up sel0_b sel0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, static
Nsel0_down sel0_b sel0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, static
Nsel1_up sel1_b sel1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nsel0_up
Nsel1_down sel1_b sel1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nsel0_down
Nchop_up chop_b chop vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nsel0_up
Nchop_down chop_b chop vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nsel0_down

* CLOCK BUFFER
* Two inverters, so the word clock sees one small gate and the StrongARM gets a sharp local edge
Nclkb_up clk_b clk vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum load on the word clock
Nclkb_down clk_b clk vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum load on the word clock
Nclki_up clk_i clk_b vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ drives the four precharge gates
Nclki_down clk_i clk_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ drives the tail within a few ps

* INPUT SELECT
* A two-level tree of transmission gates puts the selected node on inp. vref goes straight to the
* chop gates, because every gate in series with the bridge's tap tree slows the settling after a
* tap change.
Nsel_vmid_n inp_low sel0_b vmid vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ 2 fins, small on the bridge's tap tree, about 4 kohm at mid-rail with its PMOS
Nsel_vmid_p inp_low sel0 vmid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to the NMOS for mid-rail
Nsel_zq_n inp_low sel0 zq vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nsel_zq_p inp_low sel0_b zq vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nsel_zqd_n inp_high sel0_b zqd vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nsel_zqd_p inp_high sel0 zqd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nsel_avg_n inp_high sel0 avg vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nsel_avg_p inp_high sel0_b avg vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nsel_low_n inp sel1_b inp_low vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nsel_low_p inp sel1 inp_low vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nsel_high_n inp sel1 inp_high vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nsel_high_p inp sel1_b inp_high vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p

* CHOP
* Static during a check: chop low puts inp on ga and vref on gb, chop high swaps them
Nchop_pa_n ga chop_b inp vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nchop_pa_p ga chop inp vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nchop_nb_n gb chop_b vref vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nchop_nb_p gb chop vref vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nchop_pb_n gb chop inp vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nchop_pb_p gb chop_b inp vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p
Nchop_na_n ga chop vref vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_n
Nchop_na_p ga chop_b vref vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsel_vmid_p

* INPUT PAIR AND TAIL
* The mismatch of the pair is applied as delvtrand on Npair_a alone
Npair_a xa ga tail vss nmos_lvt l=20n nfin=4 delvtrand={dvt} adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ small, to hold the kickback low
Npair_b xb gb tail vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ matched to Npair_a
Ntail tail clk_i vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as wide as the pair, so the integration is slow and the gain high

* REGENERATION
Ncross_na oa ob xa vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ regeneration, time is ample at 1 GHz
Ncross_nb ob oa xb vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Ncross_na
Ncross_pa oa ob vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ holds the losing side high
Ncross_pb ob oa vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Ncross_pa

* PRECHARGE
Npre_oa oa clk_i vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin restores oa well within the 500 ps low phase
Npre_ob ob clk_i vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Npre_oa
Npre_xa xa clk_i vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ clears the pair's drain so no decision is carried over
Npre_xb xb clk_i vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Npre_xa

* OUTPUT INVERTERS
* sa rises when oa falls, which happens when ga is above gb
Ninv_a_up sa oa vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, the same load on oa and ob
Ninv_a_down sa oa vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ninv_b_up sb ob vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Ninv_a_up
Ninv_b_down sb ob vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Ninv_a_down

* SR LATCH
* NOR pair: sa sets q, sb clears it, both low through precharge hold it
Nq_up1 q_mid sb vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ two in series, so twice the fins
Nq_up2 q qb q_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nq_up1
Nq_down1 q sb vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nq_down2 q qb vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nqb_up1 qb_mid sa vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Nq_up1
Nqb_up2 qb q qb_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Nq_up2
Nqb_down1 qb sa vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Nq_down1
Nqb_down2 qb q vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Nq_down2

* CHOP INVERSION AND OUTPUT
* chop low passes q, chop high passes qb, so dec keeps its meaning in both phases
Nout_q_n pick chop_b q vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, static
Nout_q_p pick chop q vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, static
Nout_qb_n pick chop qb vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, static
Nout_qb_p pick chop_b qb vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, static
Npick_up pick_b pick vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Npick_down pick_b pick vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndec_up dec pick_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ drives the logic's input and wire
Ndec_down dec pick_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ drives the logic's input and wire

* WIRE LOAD
Cw_sel0_b sel0_b vss {cwire}
Cw_sel1_b sel1_b vss {cwire}
Cw_chop_b chop_b vss {cwire}
Cw_clk_b clk_b vss {cwire}
Cw_clk_i clk_i vss {cwire}
Cw_inp_low inp_low vss {cwire}
Cw_inp_high inp_high vss {cwire}
Cw_inp inp vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_tail tail vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_oa oa vss {cwire}
Cw_ob ob vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_q_mid q_mid vss {cwire}
Cw_qb_mid qb_mid vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_pick pick vss {cwire}
Cw_pick_b pick_b vss {cwire}

.ends comparator
