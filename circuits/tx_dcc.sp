* tx_dcc: phase trim of phi1 to phi3
.subckt tx_dcc ph_in0 ph_in1 ph_in2 ph_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6 p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6 p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6 ph0 ph1 ph2 ph3 vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* Each line has four loaded nodes, load_a to load_d, each driven from a sharp edge. On every edge
* load_a and load_b move in opposite directions with the same loads, and so do load_c and
* load_d, so a code adds the same delay to the rising and the falling edge whatever the NMOS to
* PMOS ratio at the corner. Four nodes rather than two halve each node's load, so every node
* settles well within the 250 ps half period at ss and the top code; with two nodes the rising
* edge gained up to 1.4 ps more than the falling one at ss (doc/notes/tx_dcc-range-step.md).
*
* The loads are NMOS gates used as varactors: gate on the node, source and drain on a code line.
* With the line low the channel inverts while the node is high (the load is on), and with the
* line high only the overlap is left. Gates rather than capacitors behind switches, because a
* gate's weight is exactly its fin count at every corner and its capacitance falls with the drive
* at ss, so the step barely changes from ff to ss. A capacitor small enough for a 0.45 ps step is
* lost under its foot's wire load, and its step grows about 2.5 times from ff to ss.
*
* The channel charge flows through the code line on every edge, so every line has its own
* inverter, scaled with the varactors on it; with a weaker line the upper bits count for less.

* PHASE 0 LINE
Ndrive0_a_up load_a0 ph_in0 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ twice the NMOS, so the rising tail settles early at ss
Ndrive0_a_down load_a0 ph_in0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ sets the step: 2 fins against one varactor fin a code on each of four nodes
Nsharp0_a1_up sharp_a0 load_a0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ the same gate load on every loaded node
Nsharp0_a1_down sharp_a0 load_a0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as the PMOS
Nsharp0_a2_up sharp_a0_b sharp_a0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ gives the next driver a sharp edge, so each node's delay follows its own load alone
Nsharp0_a2_down sharp_a0_b sharp_a0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as the PMOS
Ndrive0_b_up load_b0 sharp_a0_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ matched to Ndrive0_a, so every node adds the same delay on its edge
Ndrive0_b_down load_b0 sharp_a0_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Ndrive0_a, so every node adds the same delay on its edge
Nsharp0_b1_up sharp_b0 load_b0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a1_up
Nsharp0_b1_down sharp_b0 load_b0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a1_down
Nsharp0_b2_up sharp_b0_b sharp_b0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a2_up
Nsharp0_b2_down sharp_b0_b sharp_b0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a2_down
Ndrive0_c_up load_c0 sharp_b0_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ matched to Ndrive0_a, so every node adds the same delay on its edge
Ndrive0_c_down load_c0 sharp_b0_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Ndrive0_a, so every node adds the same delay on its edge
Nsharp0_c1_up sharp_c0 load_c0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a1_up
Nsharp0_c1_down sharp_c0 load_c0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a1_down
Nsharp0_c2_up sharp_c0_b sharp_c0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a2_up
Nsharp0_c2_down sharp_c0_b sharp_c0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nsharp0_a2_down
Ndrive0_d_up load_d0 sharp_c0_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ matched to Ndrive0_a, so every node adds the same delay on its edge
Ndrive0_d_down load_d0 sharp_c0_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Ndrive0_a, so every node adds the same delay on its edge
Nrestore0_up restore0 load_d0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ the same gate load on load_d as the sharpening stages put on the other nodes
Nrestore0_down restore0 load_d0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as the PMOS
Nout0_up ph0 restore0 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ keeps the edge into tx_phase_buffer under 10 ps (20-80%) at ss
Nout0_down ph0 restore0 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as the PMOS

* PHASE 0 CODE LINES
* Code 0: every line high but the sign bit's
Nline0_0_up line0_0 vss vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin for every four varactor fins on its line, so every bit's line holds alike
Nline0_0_down line0_0 vss vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin for every four varactor fins on its line, so every bit's line holds alike
Nline0_1_up line0_1 vss vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ scaled with its varactors
Nline0_1_down line0_1 vss vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ scaled with its varactors
Nline0_2_up line0_2 vss vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ scaled with its varactors
Nline0_2_down line0_2 vss vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ scaled with its varactors
Nline0_3_up line0_3 vss vdd vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ scaled with its varactors
Nline0_3_down line0_3 vss vss vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ scaled with its varactors
Nline0_4_up line0_4 vss vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ scaled with its varactors
Nline0_4_down line0_4 vss vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ scaled with its varactors
Nline0_5_up line0_5 vss vdd vdd pmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ scaled with its varactors
Nline0_5_down line0_5 vss vss vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ scaled with its varactors
Nline0_6_up line0_6 vdd vdd vdd pmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ scaled with its varactors
Nline0_6_down line0_6 vdd vss vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ scaled with its varactors

* PHASE 0 LOADS
Nload0a_0 line0_0 load_a0 line0_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one code
Nload0b_0 line0_0 load_b0 line0_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nload0a_0
Nload0c_0 line0_0 load_c0 line0_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nload0a_0
Nload0d_0 line0_0 load_d0 line0_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nload0a_0
Nload0a_1 line0_1 load_a0 line0_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ 2 codes
Nload0b_1 line0_1 load_b0 line0_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nload0a_1
Nload0c_1 line0_1 load_c0 line0_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nload0a_1
Nload0d_1 line0_1 load_d0 line0_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nload0a_1
Nload0a_2 line0_2 load_a0 line0_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ 4 codes
Nload0b_2 line0_2 load_b0 line0_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nload0a_2
Nload0c_2 line0_2 load_c0 line0_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nload0a_2
Nload0d_2 line0_2 load_d0 line0_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nload0a_2
Nload0a_3 line0_3 load_a0 line0_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ 8 codes
Nload0b_3 line0_3 load_b0 line0_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as Nload0a_3
Nload0c_3 line0_3 load_c0 line0_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as Nload0a_3
Nload0d_3 line0_3 load_d0 line0_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as Nload0a_3
Nload0a_4 line0_4 load_a0 line0_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ 16 codes
Nload0b_4 line0_4 load_b0 line0_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as Nload0a_4
Nload0c_4 line0_4 load_c0 line0_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as Nload0a_4
Nload0d_4 line0_4 load_d0 line0_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as Nload0a_4
Nload0a_5 line0_5 load_a0 line0_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ 32 codes
Nload0b_5 line0_5 load_b0 line0_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as Nload0a_5
Nload0c_5 line0_5 load_c0 line0_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as Nload0a_5
Nload0d_5 line0_5 load_d0 line0_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as Nload0a_5
Nload0a_6 line0_6 load_a0 line0_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ 64 codes
Nload0b_6 line0_6 load_b0 line0_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as Nload0a_6
Nload0c_6 line0_6 load_c0 line0_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as Nload0a_6
Nload0d_6 line0_6 load_d0 line0_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as Nload0a_6

* PHASE 0 WIRE
Cph_in0 ph_in0 vss {cwire}
Cload_a0 load_a0 vss {cwire}
Cload_b0 load_b0 vss {cwire}
Cload_c0 load_c0 vss {cwire}
Cload_d0 load_d0 vss {cwire}
Csharp_a0 sharp_a0 vss {cwire}
Csharp_a0_b sharp_a0_b vss {cwire}
Csharp_b0 sharp_b0 vss {cwire}
Csharp_b0_b sharp_b0_b vss {cwire}
Csharp_c0 sharp_c0 vss {cwire}
Csharp_c0_b sharp_c0_b vss {cwire}
Crestore0 restore0 vss {cwire}
Cline0_0 line0_0 vss {cwire}
Cline0_1 line0_1 vss {cwire}
Cline0_2 line0_2 vss {cwire}
Cline0_3 line0_3 vss {cwire}
Cline0_4 line0_4 vss {cwire}
Cline0_5 line0_5 vss {cwire}
Cline0_6 line0_6 vss {cwire}

* PHASE 1 LINE
Ndrive1_a_up load_a1 ph_in1 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive1_a_down load_a1 ph_in1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_a1_up sharp_a1 load_a1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_a1_down sharp_a1 load_a1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_a2_up sharp_a1_b sharp_a1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_a2_down sharp_a1_b sharp_a1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive1_b_up load_b1 sharp_a1_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive1_b_down load_b1 sharp_a1_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_b1_up sharp_b1 load_b1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_b1_down sharp_b1 load_b1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_b2_up sharp_b1_b sharp_b1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_b2_down sharp_b1_b sharp_b1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive1_c_up load_c1 sharp_b1_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive1_c_down load_c1 sharp_b1_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_c1_up sharp_c1 load_c1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_c1_down sharp_c1 load_c1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_c2_up sharp_c1_b sharp_c1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp1_c2_down sharp_c1_b sharp_c1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive1_d_up load_d1 sharp_c1_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive1_d_down load_d1 sharp_c1_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nrestore1_up restore1 load_d1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nrestore1_down restore1 load_d1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nout1_up ph1 restore1 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nout1_down ph1 restore1 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0

* PHASE 1 CODE LINES
Nsign1_up sign1 p1c6 vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ static, drives the 64-fin line inverter of the sign bit
Nsign1_down sign1 p1c6 vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ static, as the PMOS
Nline1_0_up line1_0 p1c0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nline1_0_down line1_0 p1c0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nline1_1_up line1_1 p1c1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nline1_1_down line1_1 p1c1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nline1_2_up line1_2 p1c2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nline1_2_down line1_2 p1c2 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nline1_3_up line1_3 p1c3 vdd vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nline1_3_down line1_3 p1c3 vss vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nline1_4_up line1_4 p1c4 vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nline1_4_down line1_4 p1c4 vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nline1_5_up line1_5 p1c5 vdd vdd pmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nline1_5_down line1_5 p1c5 vss vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nline1_6_up line1_6 sign1 vdd vdd pmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nline1_6_down line1_6 sign1 vss vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0

* PHASE 1 LOADS
Nload1a_0 line1_0 load_a1 line1_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload1b_0 line1_0 load_b1 line1_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload1c_0 line1_0 load_c1 line1_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload1d_0 line1_0 load_d1 line1_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload1a_1 line1_1 load_a1 line1_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload1b_1 line1_1 load_b1 line1_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload1c_1 line1_1 load_c1 line1_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload1d_1 line1_1 load_d1 line1_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload1a_2 line1_2 load_a1 line1_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload1b_2 line1_2 load_b1 line1_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload1c_2 line1_2 load_c1 line1_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload1d_2 line1_2 load_d1 line1_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload1a_3 line1_3 load_a1 line1_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload1b_3 line1_3 load_b1 line1_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload1c_3 line1_3 load_c1 line1_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload1d_3 line1_3 load_d1 line1_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload1a_4 line1_4 load_a1 line1_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload1b_4 line1_4 load_b1 line1_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload1c_4 line1_4 load_c1 line1_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload1d_4 line1_4 load_d1 line1_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload1a_5 line1_5 load_a1 line1_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload1b_5 line1_5 load_b1 line1_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload1c_5 line1_5 load_c1 line1_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload1d_5 line1_5 load_d1 line1_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload1a_6 line1_6 load_a1 line1_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload1b_6 line1_6 load_b1 line1_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload1c_6 line1_6 load_c1 line1_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload1d_6 line1_6 load_d1 line1_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0

* PHASE 1 WIRE
Cph_in1 ph_in1 vss {cwire}
Cload_a1 load_a1 vss {cwire}
Cload_b1 load_b1 vss {cwire}
Cload_c1 load_c1 vss {cwire}
Cload_d1 load_d1 vss {cwire}
Csharp_a1 sharp_a1 vss {cwire}
Csharp_a1_b sharp_a1_b vss {cwire}
Csharp_b1 sharp_b1 vss {cwire}
Csharp_b1_b sharp_b1_b vss {cwire}
Csharp_c1 sharp_c1 vss {cwire}
Csharp_c1_b sharp_c1_b vss {cwire}
Crestore1 restore1 vss {cwire}
Csign1 sign1 vss {cwire}
Cline1_0 line1_0 vss {cwire}
Cline1_1 line1_1 vss {cwire}
Cline1_2 line1_2 vss {cwire}
Cline1_3 line1_3 vss {cwire}
Cline1_4 line1_4 vss {cwire}
Cline1_5 line1_5 vss {cwire}
Cline1_6 line1_6 vss {cwire}

* PHASE 2 LINE
Ndrive2_a_up load_a2 ph_in2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive2_a_down load_a2 ph_in2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_a1_up sharp_a2 load_a2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_a1_down sharp_a2 load_a2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_a2_up sharp_a2_b sharp_a2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_a2_down sharp_a2_b sharp_a2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive2_b_up load_b2 sharp_a2_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive2_b_down load_b2 sharp_a2_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_b1_up sharp_b2 load_b2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_b1_down sharp_b2 load_b2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_b2_up sharp_b2_b sharp_b2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_b2_down sharp_b2_b sharp_b2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive2_c_up load_c2 sharp_b2_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive2_c_down load_c2 sharp_b2_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_c1_up sharp_c2 load_c2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_c1_down sharp_c2 load_c2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_c2_up sharp_c2_b sharp_c2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp2_c2_down sharp_c2_b sharp_c2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive2_d_up load_d2 sharp_c2_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive2_d_down load_d2 sharp_c2_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nrestore2_up restore2 load_d2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nrestore2_down restore2 load_d2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nout2_up ph2 restore2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nout2_down ph2 restore2 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0

* PHASE 2 CODE LINES
Nsign2_up sign2 p2c6 vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ static, drives the 64-fin line inverter of the sign bit
Nsign2_down sign2 p2c6 vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ static, as the PMOS
Nline2_0_up line2_0 p2c0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nline2_0_down line2_0 p2c0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nline2_1_up line2_1 p2c1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nline2_1_down line2_1 p2c1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nline2_2_up line2_2 p2c2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nline2_2_down line2_2 p2c2 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nline2_3_up line2_3 p2c3 vdd vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nline2_3_down line2_3 p2c3 vss vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nline2_4_up line2_4 p2c4 vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nline2_4_down line2_4 p2c4 vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nline2_5_up line2_5 p2c5 vdd vdd pmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nline2_5_down line2_5 p2c5 vss vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nline2_6_up line2_6 sign2 vdd vdd pmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nline2_6_down line2_6 sign2 vss vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0

* PHASE 2 LOADS
Nload2a_0 line2_0 load_a2 line2_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload2b_0 line2_0 load_b2 line2_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload2c_0 line2_0 load_c2 line2_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload2d_0 line2_0 load_d2 line2_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload2a_1 line2_1 load_a2 line2_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload2b_1 line2_1 load_b2 line2_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload2c_1 line2_1 load_c2 line2_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload2d_1 line2_1 load_d2 line2_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload2a_2 line2_2 load_a2 line2_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload2b_2 line2_2 load_b2 line2_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload2c_2 line2_2 load_c2 line2_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload2d_2 line2_2 load_d2 line2_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload2a_3 line2_3 load_a2 line2_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload2b_3 line2_3 load_b2 line2_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload2c_3 line2_3 load_c2 line2_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload2d_3 line2_3 load_d2 line2_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload2a_4 line2_4 load_a2 line2_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload2b_4 line2_4 load_b2 line2_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload2c_4 line2_4 load_c2 line2_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload2d_4 line2_4 load_d2 line2_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload2a_5 line2_5 load_a2 line2_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload2b_5 line2_5 load_b2 line2_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload2c_5 line2_5 load_c2 line2_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload2d_5 line2_5 load_d2 line2_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload2a_6 line2_6 load_a2 line2_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload2b_6 line2_6 load_b2 line2_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload2c_6 line2_6 load_c2 line2_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload2d_6 line2_6 load_d2 line2_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0

* PHASE 2 WIRE
Cph_in2 ph_in2 vss {cwire}
Cload_a2 load_a2 vss {cwire}
Cload_b2 load_b2 vss {cwire}
Cload_c2 load_c2 vss {cwire}
Cload_d2 load_d2 vss {cwire}
Csharp_a2 sharp_a2 vss {cwire}
Csharp_a2_b sharp_a2_b vss {cwire}
Csharp_b2 sharp_b2 vss {cwire}
Csharp_b2_b sharp_b2_b vss {cwire}
Csharp_c2 sharp_c2 vss {cwire}
Csharp_c2_b sharp_c2_b vss {cwire}
Crestore2 restore2 vss {cwire}
Csign2 sign2 vss {cwire}
Cline2_0 line2_0 vss {cwire}
Cline2_1 line2_1 vss {cwire}
Cline2_2 line2_2 vss {cwire}
Cline2_3 line2_3 vss {cwire}
Cline2_4 line2_4 vss {cwire}
Cline2_5 line2_5 vss {cwire}
Cline2_6 line2_6 vss {cwire}

* PHASE 3 LINE
Ndrive3_a_up load_a3 ph_in3 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive3_a_down load_a3 ph_in3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_a1_up sharp_a3 load_a3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_a1_down sharp_a3 load_a3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_a2_up sharp_a3_b sharp_a3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_a2_down sharp_a3_b sharp_a3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive3_b_up load_b3 sharp_a3_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive3_b_down load_b3 sharp_a3_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_b1_up sharp_b3 load_b3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_b1_down sharp_b3 load_b3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_b2_up sharp_b3_b sharp_b3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_b2_down sharp_b3_b sharp_b3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive3_c_up load_c3 sharp_b3_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive3_c_down load_c3 sharp_b3_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_c1_up sharp_c3 load_c3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_c1_down sharp_c3 load_c3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_c2_up sharp_c3_b sharp_c3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nsharp3_c2_down sharp_c3_b sharp_c3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Ndrive3_d_up load_d3 sharp_c3_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Ndrive3_d_down load_d3 sharp_c3_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nrestore3_up restore3 load_d3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nrestore3_down restore3 load_d3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nout3_up ph3 restore3 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nout3_down ph3 restore3 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0

* PHASE 3 CODE LINES
Nsign3_up sign3 p3c6 vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ static, drives the 64-fin line inverter of the sign bit
Nsign3_down sign3 p3c6 vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ static, as the PMOS
Nline3_0_up line3_0 p3c0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nline3_0_down line3_0 p3c0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nline3_1_up line3_1 p3c1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nline3_1_down line3_1 p3c1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nline3_2_up line3_2 p3c2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nline3_2_down line3_2 p3c2 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nline3_3_up line3_3 p3c3 vdd vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nline3_3_down line3_3 p3c3 vss vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nline3_4_up line3_4 p3c4 vdd vdd pmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nline3_4_down line3_4 p3c4 vss vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nline3_5_up line3_5 p3c5 vdd vdd pmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nline3_5_down line3_5 p3c5 vss vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nline3_6_up line3_6 sign3 vdd vdd pmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nline3_6_down line3_6 sign3 vss vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0

* PHASE 3 LOADS
Nload3a_0 line3_0 load_a3 line3_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload3b_0 line3_0 load_b3 line3_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload3c_0 line3_0 load_c3 line3_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload3d_0 line3_0 load_d3 line3_0 vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as on phase 0
Nload3a_1 line3_1 load_a3 line3_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload3b_1 line3_1 load_b3 line3_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload3c_1 line3_1 load_c3 line3_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload3d_1 line3_1 load_d3 line3_1 vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as on phase 0
Nload3a_2 line3_2 load_a3 line3_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload3b_2 line3_2 load_b3 line3_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload3c_2 line3_2 load_c3 line3_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload3d_2 line3_2 load_d3 line3_2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as on phase 0
Nload3a_3 line3_3 load_a3 line3_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload3b_3 line3_3 load_b3 line3_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload3c_3 line3_3 load_c3 line3_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload3d_3 line3_3 load_d3 line3_3 vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as on phase 0
Nload3a_4 line3_4 load_a3 line3_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload3b_4 line3_4 load_b3 line3_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload3c_4 line3_4 load_c3 line3_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload3d_4 line3_4 load_d3 line3_4 vss nmos_lvt l=20n nfin=16 adej={16*fin_area} asej={16*fin_area} pdej={16*fin_edge} psej={16*fin_edge} $ as on phase 0
Nload3a_5 line3_5 load_a3 line3_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload3b_5 line3_5 load_b3 line3_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload3c_5 line3_5 load_c3 line3_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload3d_5 line3_5 load_d3 line3_5 vss nmos_lvt l=20n nfin=32 adej={32*fin_area} asej={32*fin_area} pdej={32*fin_edge} psej={32*fin_edge} $ as on phase 0
Nload3a_6 line3_6 load_a3 line3_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload3b_6 line3_6 load_b3 line3_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload3c_6 line3_6 load_c3 line3_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0
Nload3d_6 line3_6 load_d3 line3_6 vss nmos_lvt l=20n nfin=64 adej={64*fin_area} asej={64*fin_area} pdej={64*fin_edge} psej={64*fin_edge} $ as on phase 0

* PHASE 3 WIRE
Cph_in3 ph_in3 vss {cwire}
Cload_a3 load_a3 vss {cwire}
Cload_b3 load_b3 vss {cwire}
Cload_c3 load_c3 vss {cwire}
Cload_d3 load_d3 vss {cwire}
Csharp_a3 sharp_a3 vss {cwire}
Csharp_a3_b sharp_a3_b vss {cwire}
Csharp_b3 sharp_b3 vss {cwire}
Csharp_b3_b sharp_b3_b vss {cwire}
Csharp_c3 sharp_c3 vss {cwire}
Csharp_c3_b sharp_c3_b vss {cwire}
Crestore3 restore3 vss {cwire}
Csign3 sign3 vss {cwire}
Cline3_0 line3_0 vss {cwire}
Cline3_1 line3_1 vss {cwire}
Cline3_2 line3_2 vss {cwire}
Cline3_3 line3_3 vss {cwire}
Cline3_4 line3_4 vss {cwire}
Cline3_5 line3_5 vss {cwire}
Cline3_6 line3_6 vss {cwire}
.ends tx_dcc
