.subckt rx_delay_line in c0 c1 c2 c3 c4 c5 c6 rate_half out outb vdd vss

* COARSE CHAIN
* Seven cells of four loaded inverters give the taps tap1 to tap7, in phase with in
* rate_half is kept for the half-rate load bank and connects to nothing yet
Nchain0_1_up s0_1 in vdd vdd pmos_lvt l=20n nfin=5 $ 4 to 5 keeps rise and fall equal, so the taps' TG load adds no duty error along the chain
Nchain0_1_down s0_1 in vss vss nmos_lvt l=20n nfin=4 $ 16 ps a stage at ss with Cfix, short enough to settle within a 125 ps half period
Nchain0_2_up s0_2 s0_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain0_2_down s0_2 s0_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain0_3_up s0_3 s0_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain0_3_down s0_3 s0_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain0_4_up tap1 s0_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain0_4_down tap1 s0_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain1_1_up s1_1 tap1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain1_1_down s1_1 tap1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain1_2_up s1_2 s1_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain1_2_down s1_2 s1_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain1_3_up s1_3 s1_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain1_3_down s1_3 s1_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain1_4_up tap2 s1_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain1_4_down tap2 s1_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain2_1_up s2_1 tap2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain2_1_down s2_1 tap2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain2_2_up s2_2 s2_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain2_2_down s2_2 s2_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain2_3_up s2_3 s2_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain2_3_down s2_3 s2_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain2_4_up tap3 s2_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain2_4_down tap3 s2_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain3_1_up s3_1 tap3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain3_1_down s3_1 tap3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain3_2_up s3_2 s3_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain3_2_down s3_2 s3_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain3_3_up s3_3 s3_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain3_3_down s3_3 s3_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain3_4_up tap4 s3_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain3_4_down tap4 s3_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain4_1_up s4_1 tap4 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain4_1_down s4_1 tap4 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain4_2_up s4_2 s4_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain4_2_down s4_2 s4_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain4_3_up s4_3 s4_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain4_3_down s4_3 s4_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain4_4_up tap5 s4_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain4_4_down tap5 s4_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain5_1_up s5_1 tap5 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain5_1_down s5_1 tap5 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain5_2_up s5_2 s5_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain5_2_down s5_2 s5_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain5_3_up s5_3 s5_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain5_3_down s5_3 s5_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain5_4_up tap6 s5_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain5_4_down tap6 s5_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain6_1_up s6_1 tap6 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain6_1_down s6_1 tap6 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain6_2_up s6_2 s6_1 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain6_2_down s6_2 s6_1 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain6_3_up s6_3 s6_2 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain6_3_down s6_3 s6_2 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Nchain6_4_up tap7 s6_3 vdd vdd pmos_lvt l=20n nfin=5 $ as Nchain0_1_up
Nchain6_4_down tap7 s6_3 vss vss nmos_lvt l=20n nfin=4 $ as Nchain0_1_down
Ndummy_up tail tap7 vdd vdd pmos_lvt l=20n nfin=5 $ stands in for the missing eighth cell so tap7 is loaded like the others
Ndummy_down tail tap7 vss vss nmos_lvt l=20n nfin=4 $ as Ndummy_up

* CHAIN LOADS
* A cell is worth a little over the 15 fine steps at ss, where the fine range is widest against
* a cell, so the line stays monotonic at every corner
Cfix_s0_1 s0_1 vss {2.0e-15*cspread}
Cfix_s0_2 s0_2 vss {2.0e-15*cspread}
Cfix_s0_3 s0_3 vss {2.0e-15*cspread}
Cfix_tap1 tap1 vss {2.0e-15*cspread}
Cfix_s1_1 s1_1 vss {2.0e-15*cspread}
Cfix_s1_2 s1_2 vss {2.0e-15*cspread}
Cfix_s1_3 s1_3 vss {2.0e-15*cspread}
Cfix_tap2 tap2 vss {2.0e-15*cspread}
Cfix_s2_1 s2_1 vss {2.0e-15*cspread}
Cfix_s2_2 s2_2 vss {2.0e-15*cspread}
Cfix_s2_3 s2_3 vss {2.0e-15*cspread}
Cfix_tap3 tap3 vss {2.0e-15*cspread}
Cfix_s3_1 s3_1 vss {2.0e-15*cspread}
Cfix_s3_2 s3_2 vss {2.0e-15*cspread}
Cfix_s3_3 s3_3 vss {2.0e-15*cspread}
Cfix_tap4 tap4 vss {2.0e-15*cspread}
Cfix_s4_1 s4_1 vss {2.0e-15*cspread}
Cfix_s4_2 s4_2 vss {2.0e-15*cspread}
Cfix_s4_3 s4_3 vss {2.0e-15*cspread}
Cfix_tap5 tap5 vss {2.0e-15*cspread}
Cfix_s5_1 s5_1 vss {2.0e-15*cspread}
Cfix_s5_2 s5_2 vss {2.0e-15*cspread}
Cfix_s5_3 s5_3 vss {2.0e-15*cspread}
Cfix_tap6 tap6 vss {2.0e-15*cspread}
Cfix_s6_1 s6_1 vss {2.0e-15*cspread}
Cfix_s6_2 s6_2 vss {2.0e-15*cspread}
Cfix_s6_3 s6_3 vss {2.0e-15*cspread}
Cfix_tap7 tap7 vss {2.0e-15*cspread}

* TAP SELECT
Nsel4_up c4_b c4 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nsel4_down c4_b c4 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nsel5_up c5_b c5 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nsel5_down c5_b c5 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nsel6_up c6_b c6 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nsel6_down c6_b c6 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
* A binary tree of transmission gates, so every tap reaches the mux through three equal gates
Ntg_pair0_low_n in c4_b pair0 vss nmos_lvt l=20n nfin=4 $ wider gates load every tap with more overlap than they save in series resistance
Ntg_pair0_low_p in c4 pair0 vdd pmos_lvt l=20n nfin=4 $ matched to the NMOS half
Ntg_pair0_high_n tap1 c4 pair0 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair0_high_p tap1 c4_b pair0 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_pair1_low_n tap2 c4_b pair1 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair1_low_p tap2 c4 pair1 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_pair1_high_n tap3 c4 pair1 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair1_high_p tap3 c4_b pair1 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_pair2_low_n tap4 c4_b pair2 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair2_low_p tap4 c4 pair2 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_pair2_high_n tap5 c4 pair2 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair2_high_p tap5 c4_b pair2 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_pair3_low_n tap6 c4_b pair3 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair3_low_p tap6 c4 pair3 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_pair3_high_n tap7 c4 pair3 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_pair3_high_p tap7 c4_b pair3 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_quad0_low_n pair0 c5_b quad0 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_quad0_low_p pair0 c5 quad0 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_quad0_high_n pair1 c5 quad0 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_quad0_high_p pair1 c5_b quad0 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_quad1_low_n pair2 c5_b quad1 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_quad1_low_p pair2 c5 quad1 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_quad1_high_n pair3 c5 quad1 vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_quad1_high_p pair3 c5_b quad1 vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_mux_low_n quad0 c6_b mux vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_mux_low_p quad0 c6 mux vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p
Ntg_mux_high_n quad1 c6 mux vss nmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_n
Ntg_mux_high_p quad1 c6_b mux vdd pmos_lvt l=20n nfin=4 $ as Ntg_pair0_low_p

* MUX INVERTER
Nmux_up mux_b mux vdd vdd pmos_lvt l=20n nfin=9 $ drives half the fine load, 7.2 units, and the output split
Nmux_down mux_b mux vss vss nmos_lvt l=20n nfin=8 $ 8 to 9 balances duty at ss and ff with the fine load on

* FINE LOADS
* Each load is a capacitor from the node to a foot that a switch ties to a rail. The foot follows the node
* when the switch is off, so only the switch's overlap and the foot's wire load remain, and a foot
* that idles on the far rail would clamp on the first edge. in idles low, so its switches are NMOS
* to vss. mux_b idles high, so its switches are PMOS to vdd.
* Every bit loads both nodes equally, so no step depends on how well the two drivers match and
* their rise and fall errors cancel.
Nfine3_in foot3_in c3 vss vss nmos_lvt l=20n nfin=12 $ on-resistance times the capacitor about 3 ps at tt, short against the edge
Cfine3_in in foot3_in {6.016e-15*cspread} $ 3.76 units
Nfine2_in foot2_in c2 vss vss nmos_lvt l=20n nfin=6 $ scaled with its capacitor, as Nfine3_in
Cfine2_in in foot2_in {3.04e-15*cspread} $ 1.9 units
Nfine1_in foot1_in c1 vss vss nmos_lvt l=20n nfin=3 $ scaled with its capacitor, as Nfine3_in
Cfine1_in in foot1_in {1.6e-15*cspread} $ 1 unit
Nfine0_in foot0_in c0 vss vss nmos_lvt l=20n nfin=2 $ scaled with its capacitor, as Nfine3_in
Cfine0_in in foot0_in {0.8e-15*cspread} $ 0.5 unit
Nfine3_sel_up c3_b c3 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nfine3_sel_down c3_b c3 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nfine3_mux foot3_mux c3_b vdd vdd pmos_lvt l=20n nfin=12 $ as Nfine3_in
Cfine3_mux mux_b foot3_mux {6.016e-15*cspread} $ 3.76 units
Nfine2_sel_up c2_b c2 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nfine2_sel_down c2_b c2 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nfine2_mux foot2_mux c2_b vdd vdd pmos_lvt l=20n nfin=6 $ as Nfine2_in
Cfine2_mux mux_b foot2_mux {3.04e-15*cspread} $ 1.9 units
Nfine1_sel_up c1_b c1 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nfine1_sel_down c1_b c1 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nfine1_mux foot1_mux c1_b vdd vdd pmos_lvt l=20n nfin=3 $ as Nfine1_in
Cfine1_mux mux_b foot1_mux {1.6e-15*cspread} $ 1 unit
Nfine0_sel_up c0_b c0 vdd vdd pmos_lvt l=20n nfin=1 $ static select, minimum
Nfine0_sel_down c0_b c0 vss vss nmos_lvt l=20n nfin=1 $ static select, minimum
Nfine0_mux foot0_mux c0_b vdd vdd pmos_lvt l=20n nfin=2 $ as Nfine0_in
Cfine0_mux mux_b foot0_mux {0.8e-15*cspread} $ 0.5 unit

* OUTPUT SPLIT
* out passes a transmission gate where outb passes an inverter, so the two edges leave together
Npass_n mux_b vdd pass vss nmos_lvt l=20n nfin=3 $ delay matched to Nsplit
Npass_p mux_b vss pass vdd pmos_lvt l=20n nfin=3 $ as Npass_n
Nsplit_up split mux_b vdd vdd pmos_lvt l=20n nfin=4 $ input load equal to the pass path
Nsplit_down split mux_b vss vss nmos_lvt l=20n nfin=3 $ as Nsplit_up
Nout_up out pass vdd vdd pmos_lvt l=20n nfin=6 $ a slicer clock and the deserialiser input, about 2 fF
Nout_down out pass vss vss nmos_lvt l=20n nfin=5 $ as Nout_up
Noutb_up outb split vdd vdd pmos_lvt l=20n nfin=6 $ equal to Nout_up
Noutb_down outb split vss vss nmos_lvt l=20n nfin=5 $ equal to Nout_down

* WIRE LOAD
Cw_s0_1 s0_1 vss {cwire}
Cw_s0_2 s0_2 vss {cwire}
Cw_s0_3 s0_3 vss {cwire}
Cw_s1_1 s1_1 vss {cwire}
Cw_s1_2 s1_2 vss {cwire}
Cw_s1_3 s1_3 vss {cwire}
Cw_s2_1 s2_1 vss {cwire}
Cw_s2_2 s2_2 vss {cwire}
Cw_s2_3 s2_3 vss {cwire}
Cw_s3_1 s3_1 vss {cwire}
Cw_s3_2 s3_2 vss {cwire}
Cw_s3_3 s3_3 vss {cwire}
Cw_s4_1 s4_1 vss {cwire}
Cw_s4_2 s4_2 vss {cwire}
Cw_s4_3 s4_3 vss {cwire}
Cw_s5_1 s5_1 vss {cwire}
Cw_s5_2 s5_2 vss {cwire}
Cw_s5_3 s5_3 vss {cwire}
Cw_s6_1 s6_1 vss {cwire}
Cw_s6_2 s6_2 vss {cwire}
Cw_s6_3 s6_3 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_tail tail vss {cwire}
Cw_c4_b c4_b vss {cwire}
Cw_c5_b c5_b vss {cwire}
Cw_c6_b c6_b vss {cwire}
Cw_pair0 pair0 vss {cwire}
Cw_pair1 pair1 vss {cwire}
Cw_pair2 pair2 vss {cwire}
Cw_pair3 pair3 vss {cwire}
Cw_quad0 quad0 vss {cwire}
Cw_quad1 quad1 vss {cwire}
Cw_mux mux vss {cwire}
Cw_mux_b mux_b vss {cwire}
Cw_foot3_in foot3_in vss {cwire}
Cw_foot2_in foot2_in vss {cwire}
Cw_foot1_in foot1_in vss {cwire}
Cw_foot0_in foot0_in vss {cwire}
Cw_foot3_mux foot3_mux vss {cwire}
Cw_foot2_mux foot2_mux vss {cwire}
Cw_foot1_mux foot1_mux vss {cwire}
Cw_foot0_mux foot0_mux vss {cwire}
Cw_c3_b c3_b vss {cwire}
Cw_c2_b c2_b vss {cwire}
Cw_c1_b c1_b vss {cwire}
Cw_c0_b c0_b vss {cwire}
Cw_pass pass vss {cwire}
Cw_split split vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}

.ends rx_delay_line
