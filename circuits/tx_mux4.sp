* tx_mux4: quarter-rate 4:1 serialiser, 8 Gb/s out of a 2 GHz nibble
.subckt tx_mux4 d0 d1 d2 d3 ph0 ph1 ph2 ph3 out vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* BIT 0 LATCH, OPEN WHILE PH0 IS HIGH
Nl0ip lat0_pi d0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ latch has 250 ps to settle, so minimum width keeps the d load low
Nl0cp hold0 ph2 lat0_pi vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, clock device next to the storage node
Nl0cn hold0 ph0 lat0_ni vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nl0in lat0_ni d0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nl0fn fb0 hold0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, drives only the keeper gates
Nl0fp fb0 hold0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nl0kp lat0_pk fb0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, clocked off while the latch is open so it never fights a write
Nl0kc hold0 ph0 lat0_pk vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as the keeper
Nl0kd hold0 ph2 lat0_nk vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as the keeper
Nl0kn lat0_nk fb0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as the keeper
Clat0_pi lat0_pi vss {cwire}
Clat0_ni lat0_ni vss {cwire}
Clat0_pk lat0_pk vss {cwire}
Clat0_nk lat0_nk vss {cwire}
Chold0 hold0 vss {cwire}
Cfb0 fb0 vss {cwire}

* BIT 1 LATCH, OPEN WHILE PH1 IS HIGH
Nl1ip lat1_pi d1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1cp hold1 ph3 lat1_pi vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1cn hold1 ph1 lat1_ni vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1in lat1_ni d1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1fn fb1 hold1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1fp fb1 hold1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1kp lat1_pk fb1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1kc hold1 ph1 lat1_pk vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1kd hold1 ph3 lat1_nk vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl1kn lat1_nk fb1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Clat1_pi lat1_pi vss {cwire}
Clat1_ni lat1_ni vss {cwire}
Clat1_pk lat1_pk vss {cwire}
Clat1_nk lat1_nk vss {cwire}
Chold1 hold1 vss {cwire}
Cfb1 fb1 vss {cwire}

* BIT 2 LATCH, OPEN WHILE PH2 IS HIGH
Nl2ip lat2_pi d2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2cp hold2 ph0 lat2_pi vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2cn hold2 ph2 lat2_ni vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2in lat2_ni d2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2fn fb2 hold2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2fp fb2 hold2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2kp lat2_pk fb2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2kc hold2 ph2 lat2_pk vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2kd hold2 ph0 lat2_nk vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl2kn lat2_nk fb2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Clat2_pi lat2_pi vss {cwire}
Clat2_ni lat2_ni vss {cwire}
Clat2_pk lat2_pk vss {cwire}
Clat2_nk lat2_nk vss {cwire}
Chold2 hold2 vss {cwire}
Cfb2 fb2 vss {cwire}

* BIT 3 LATCH, OPEN WHILE PH3 IS HIGH
Nl3ip lat3_pi d3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3cp hold3 ph1 lat3_pi vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3cn hold3 ph3 lat3_ni vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3in lat3_ni d3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3fn fb3 hold3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3fp fb3 hold3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3kp lat3_pk fb3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3kc hold3 ph3 lat3_pk vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3kd hold3 ph1 lat3_nk vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Nl3kn lat3_nk fb3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as bit 0
Clat3_pi lat3_pi vss {cwire}
Clat3_ni lat3_ni vss {cwire}
Clat3_pk lat3_pk vss {cwire}
Clat3_nk lat3_nk vss {cwire}
Chold3 hold3 vss {cwire}
Cfb3 fb3 vss {cwire}

* WINDOW 0 BRANCH, BIT 2
* hold<k> carries the inverse of d<k>, so merge and out carry the bit itself.
Nw0po merge ph2 win0_p2 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ opens the window, next to merge so a closed stack hangs no node on it
Nw0pd win0_p2 hold2 win0_p1 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ 1.5 times the NMOS, which balances rise and fall at tt and ss
Nw0pf win0_p1 ph1 vdd vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ closes the window, at the rail so the stack precharges in the window before
Nw0no merge ph0 win0_n2 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ opens the window
Nw0nd win0_n2 hold2 win0_n1 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ data in the middle halves the pattern jitter of the other orders
Nw0nf win0_n1 ph3 vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ 6 fins, so wire load on the stack nodes adds little pattern jitter
Cwin0_p1 win0_p1 vss {cwire}
Cwin0_p2 win0_p2 vss {cwire}
Cwin0_n1 win0_n1 vss {cwire}
Cwin0_n2 win0_n2 vss {cwire}

* WINDOW 1 BRANCH, BIT 3
Nw1po merge ph3 win1_p2 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw1pd win1_p2 hold3 win1_p1 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw1pf win1_p1 ph2 vdd vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw1no merge ph1 win1_n2 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Nw1nd win1_n2 hold3 win1_n1 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Nw1nf win1_n1 ph0 vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Cwin1_p1 win1_p1 vss {cwire}
Cwin1_p2 win1_p2 vss {cwire}
Cwin1_n1 win1_n1 vss {cwire}
Cwin1_n2 win1_n2 vss {cwire}

* WINDOW 2 BRANCH, BIT 0
Nw2po merge ph0 win2_p2 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw2pd win2_p2 hold0 win2_p1 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw2pf win2_p1 ph3 vdd vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw2no merge ph2 win2_n2 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Nw2nd win2_n2 hold0 win2_n1 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Nw2nf win2_n1 ph1 vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Cwin2_p1 win2_p1 vss {cwire}
Cwin2_p2 win2_p2 vss {cwire}
Cwin2_n1 win2_n1 vss {cwire}
Cwin2_n2 win2_n2 vss {cwire}

* WINDOW 3 BRANCH, BIT 1
Nw3po merge ph1 win3_p2 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw3pd win3_p2 hold1 win3_p1 vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw3pf win3_p1 ph0 vdd vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ as window 0
Nw3no merge ph3 win3_n2 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Nw3nd win3_n2 hold1 win3_n1 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Nw3nf win3_n1 ph2 vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as window 0
Cwin3_p1 win3_p1 vss {cwire}
Cwin3_p2 win3_p2 vss {cwire}
Cwin3_n1 win3_n1 vss {cwire}
Cwin3_n2 win3_n2 vss {cwire}

* OUTPUT BUFFER
Nb1n merge_b merge vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ small, so merge sees little beside the four branch drains
Nb1p merge_b merge vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ twice the NMOS, sets equal rise and fall at out
Nb2n out merge_b vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ predriver input plus 3 fF with 20-80 edges of 12 ps at ss
Nb2p out merge_b vdd vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ 1.5 times the NMOS for equal edges
Cmerge merge vss {cwire}
Cmerge_b merge_b vss {cwire}
Cout out vss {cwire}
.ends tx_mux4
