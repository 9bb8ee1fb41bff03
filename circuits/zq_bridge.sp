.subckt zq_bridge s0 s1 s2 s3 s4 s5 vmid vref vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* LADDER
* Every resistor is built from the same unit, so the taps hold their ratio to vdd at every corner.
* The end sections are 71.5 units each. At 300 uA (tt) a mid tap is about 580 ohm, a small part of
* the switch path behind it.
Rbottom tap0 vss {71.5*40/3*rspread} $ 71.5 units, puts tap 0 at VDDQ*(1/2 - 16/175)
Rstep0 tap0 tap1 {40/3*rspread} $ one unit, 4 mV at 0.70 V and 300 uA
Rstep1 tap1 tap2 {40/3*rspread} $ as Rstep0
Rstep2 tap2 tap3 {40/3*rspread} $ as Rstep0
Rstep3 tap3 tap4 {40/3*rspread} $ as Rstep0
Rstep4 tap4 tap5 {40/3*rspread} $ as Rstep0
Rstep5 tap5 tap6 {40/3*rspread} $ as Rstep0
Rstep6 tap6 tap7 {40/3*rspread} $ as Rstep0
Rstep7 tap7 tap8 {40/3*rspread} $ as Rstep0
Rstep8 tap8 tap9 {40/3*rspread} $ as Rstep0
Rstep9 tap9 tap10 {40/3*rspread} $ as Rstep0
Rstep10 tap10 tap11 {40/3*rspread} $ as Rstep0
Rstep11 tap11 tap12 {40/3*rspread} $ as Rstep0
Rstep12 tap12 tap13 {40/3*rspread} $ as Rstep0
Rstep13 tap13 tap14 {40/3*rspread} $ as Rstep0
Rstep14 tap14 tap15 {40/3*rspread} $ as Rstep0
Rstep15 tap15 tap16 {40/3*rspread} $ as Rstep0
Rstep16 tap16 tap17 {40/3*rspread} $ as Rstep0
Rstep17 tap17 tap18 {40/3*rspread} $ as Rstep0
Rstep18 tap18 tap19 {40/3*rspread} $ as Rstep0
Rstep19 tap19 tap20 {40/3*rspread} $ as Rstep0
Rstep20 tap20 tap21 {40/3*rspread} $ as Rstep0
Rstep21 tap21 tap22 {40/3*rspread} $ as Rstep0
Rstep22 tap22 tap23 {40/3*rspread} $ as Rstep0
Rstep23 tap23 tap24 {40/3*rspread} $ as Rstep0
Rstep24 tap24 tap25 {40/3*rspread} $ as Rstep0
Rstep25 tap25 tap26 {40/3*rspread} $ as Rstep0
Rstep26 tap26 tap27 {40/3*rspread} $ as Rstep0
Rstep27 tap27 tap28 {40/3*rspread} $ as Rstep0
Rstep28 tap28 tap29 {40/3*rspread} $ as Rstep0
Rstep29 tap29 tap30 {40/3*rspread} $ as Rstep0
Rstep30 tap30 tap31 {40/3*rspread} $ as Rstep0
Rstep31 tap31 tap32 {40/3*rspread} $ as Rstep0
Rtop vdd tap32 {71.5*40/3*rspread} $ equal to Rbottom, so tap 16 is VDDQ/2

* CODE INVERSES
Ncode0_up s0_b s0 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ 2 fins drive four decoder inputs
Ncode0_down s0_b s0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Ncode0_up
Ncode1_up s1_b s1 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_up
Ncode1_down s1_b s1 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_down
Ncode2_up s2_b s2 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_up
Ncode2_down s2_b s2 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_down
Ncode3_up s3_b s3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_up
Ncode3_down s3_b s3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_down
Ncode4_up s4_b s4 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_up
Ncode4_down s4_b s4 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_down
Ncode5_up s5_b s5 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_up
Ncode5_down s5_b s5 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ncode0_down

* PICK DECODER
* pick<k> is high and pick<k>_b low while s2 s1 s0 = k, selecting tap k of every group of eight
Npick0_up0 pick0_b s2_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin pulls up two switch gates and an inverter
Npick0_up1 pick0_b s1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick0_up2 pick0_b s0_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick0_down0 pick0_b s2_b pick0_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ three in series, so three fins
Npick0_down1 pick0_n0 s1_b pick0_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick0_down2 pick0_n1 s0_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick0_up pick0 pick0_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ 2 fins drive the two NMOS switches
Npick0_down pick0 pick0_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Npick0_up
Npick1_up0 pick1_b s2_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick1_up1 pick1_b s1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick1_up2 pick1_b s0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick1_down0 pick1_b s2_b pick1_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick1_down1 pick1_n0 s1_b pick1_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick1_down2 pick1_n1 s0 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick1_up pick1 pick1_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick1_down pick1 pick1_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down
Npick2_up0 pick2_b s2_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick2_up1 pick2_b s1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick2_up2 pick2_b s0_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick2_down0 pick2_b s2_b pick2_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick2_down1 pick2_n0 s1 pick2_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick2_down2 pick2_n1 s0_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick2_up pick2 pick2_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick2_down pick2 pick2_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down
Npick3_up0 pick3_b s2_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick3_up1 pick3_b s1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick3_up2 pick3_b s0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick3_down0 pick3_b s2_b pick3_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick3_down1 pick3_n0 s1 pick3_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick3_down2 pick3_n1 s0 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick3_up pick3 pick3_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick3_down pick3 pick3_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down
Npick4_up0 pick4_b s2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick4_up1 pick4_b s1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick4_up2 pick4_b s0_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick4_down0 pick4_b s2 pick4_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick4_down1 pick4_n0 s1_b pick4_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick4_down2 pick4_n1 s0_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick4_up pick4 pick4_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick4_down pick4 pick4_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down
Npick5_up0 pick5_b s2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick5_up1 pick5_b s1_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick5_up2 pick5_b s0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick5_down0 pick5_b s2 pick5_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick5_down1 pick5_n0 s1_b pick5_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick5_down2 pick5_n1 s0 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick5_up pick5 pick5_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick5_down pick5 pick5_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down
Npick6_up0 pick6_b s2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick6_up1 pick6_b s1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick6_up2 pick6_b s0_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick6_down0 pick6_b s2 pick6_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick6_down1 pick6_n0 s1 pick6_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick6_down2 pick6_n1 s0_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick6_up pick6 pick6_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick6_down pick6 pick6_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down
Npick7_up0 pick7_b s2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick7_up1 pick7_b s1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick7_up2 pick7_b s0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick0_up0
Npick7_down0 pick7_b s2 pick7_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick7_down1 pick7_n0 s1 pick7_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick7_down2 pick7_n1 s0 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npick0_down0
Npick7_up pick7 pick7_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_up
Npick7_down pick7 pick7_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick0_down

* GROUP DECODER
* Groups 0 and 1 (taps 0 to 15) pass on NMOS, groups 2 and 3 (taps 16 to 31) on PMOS, so every
* switch has the larger of the two drives. s5 turns every group off and tap 32 on.
Ngroup0_up0 group0_p0 s5 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ three in series, so three fins
Ngroup0_up1 group0_p1 s4 group0_p0 vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup0_up0
Ngroup0_up2 group0 s3 group0_p1 vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup0_up0
Ngroup0_down0 group0 s5 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin holds a switch gate low
Ngroup0_down1 group0 s4 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup0_down0
Ngroup0_down2 group0 s3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup0_down0
Ngroup1_up0 group1_p0 s5 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup0_up0
Ngroup1_up1 group1_p1 s4 group1_p0 vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup0_up0
Ngroup1_up2 group1 s3_b group1_p1 vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup0_up0
Ngroup1_down0 group1 s5 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup0_down0
Ngroup1_down1 group1 s4 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup0_down0
Ngroup1_down2 group1 s3_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup0_down0
Ngroup2_up0 group2_b s5_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin holds a switch gate high
Ngroup2_up1 group2_b s4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup2_up0
Ngroup2_up2 group2_b s3_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup2_up0
Ngroup2_down0 group2_b s5_b group2_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ three in series, so three fins
Ngroup2_down1 group2_n0 s4 group2_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup2_down0
Ngroup2_down2 group2_n1 s3_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup2_down0
Ngroup3_up0 group3_b s5_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup2_up0
Ngroup3_up1 group3_b s4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup2_up0
Ngroup3_up2 group3_b s3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Ngroup2_up0
Ngroup3_down0 group3_b s5_b group3_n0 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup2_down0
Ngroup3_down1 group3_n0 s4 group3_n1 vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup2_down0
Ngroup3_down2 group3_n1 s3 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngroup2_down0

* SWITCHES
* Keep the path from a tap to vref at two switches. Every switch in series adds its resistance times
* the capacitance behind it, and vref must come within 0.1 mV of a new tap about 400 ps after the
* code at ss. A group node keeps its pick while another group is on, so a change of group alone
* moves vref only.
Npass0 bus0 pick0 tap0 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ 4 fins settle faster at ss than 2 (resistance) or 6 (junctions on the group node)
Npass1 bus0 pick1 tap1 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass2 bus0 pick2 tap2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass3 bus0 pick3 tap3 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass4 bus0 pick4 tap4 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass5 bus0 pick5 tap5 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass6 bus0 pick6 tap6 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass7 bus0 pick7 tap7 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass8 bus1 pick0 tap8 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass9 bus1 pick1 tap9 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass10 bus1 pick2 tap10 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass11 bus1 pick3 tap11 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass12 bus1 pick4 tap12 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass13 bus1 pick5 tap13 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass14 bus1 pick6 tap14 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass15 bus1 pick7 tap15 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Npass0
Npass16 bus2 pick0_b tap16 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ 6 fins, 1.5 times the NMOS for the same resistance near VDDQ/2
Npass17 bus2 pick1_b tap17 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass18 bus2 pick2_b tap18 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass19 bus2 pick3_b tap19 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass20 bus2 pick4_b tap20 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass21 bus2 pick5_b tap21 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass22 bus2 pick6_b tap22 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass23 bus2 pick7_b tap23 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass24 bus3 pick0_b tap24 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass25 bus3 pick1_b tap25 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass26 bus3 pick2_b tap26 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass27 bus3 pick3_b tap27 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass28 bus3 pick4_b tap28 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass29 bus3 pick5_b tap29 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass30 bus3 pick6_b tap30 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass31 bus3 pick7_b tap31 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Npass32 bus32 vss tap32 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ always on, as Npass16, so tap 32 sees the series resistance of the others
Ngroup_pass0 vref group0 bus0 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ 4 fins, since 8 settle slower with their junctions on vref
Ngroup_pass1 vref group1 bus1 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ngroup_pass0
Ngroup_pass2 vref group2_b bus2 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ 6 fins, as Npass16
Ngroup_pass3 vref group3_b bus3 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Ngroup_pass2
Ngroup_pass32 vref s5_b bus32 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Ngroup_pass2

* MIDPOINT
* Tap 16 through two always-on devices as its path to vref, so vmid and vref at code 16 see the
* same series resistance.
Nmid_pick mid_bus vss tap16 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Npass16
Nmid_group vmid vss mid_bus vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Ngroup_pass2

* WIRE LOAD
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_tap8 tap8 vss {cwire}
Cw_tap9 tap9 vss {cwire}
Cw_tap10 tap10 vss {cwire}
Cw_tap11 tap11 vss {cwire}
Cw_tap12 tap12 vss {cwire}
Cw_tap13 tap13 vss {cwire}
Cw_tap14 tap14 vss {cwire}
Cw_tap15 tap15 vss {cwire}
Cw_tap16 tap16 vss {cwire}
Cw_tap17 tap17 vss {cwire}
Cw_tap18 tap18 vss {cwire}
Cw_tap19 tap19 vss {cwire}
Cw_tap20 tap20 vss {cwire}
Cw_tap21 tap21 vss {cwire}
Cw_tap22 tap22 vss {cwire}
Cw_tap23 tap23 vss {cwire}
Cw_tap24 tap24 vss {cwire}
Cw_tap25 tap25 vss {cwire}
Cw_tap26 tap26 vss {cwire}
Cw_tap27 tap27 vss {cwire}
Cw_tap28 tap28 vss {cwire}
Cw_tap29 tap29 vss {cwire}
Cw_tap30 tap30 vss {cwire}
Cw_tap31 tap31 vss {cwire}
Cw_tap32 tap32 vss {cwire}
Cw_s0_b s0_b vss {cwire}
Cw_s1_b s1_b vss {cwire}
Cw_s2_b s2_b vss {cwire}
Cw_s3_b s3_b vss {cwire}
Cw_s4_b s4_b vss {cwire}
Cw_s5_b s5_b vss {cwire}
Cw_pick0_b pick0_b vss {cwire}
Cw_pick0 pick0 vss {cwire}
Cw_pick0_n0 pick0_n0 vss {cwire}
Cw_pick0_n1 pick0_n1 vss {cwire}
Cw_pick1_b pick1_b vss {cwire}
Cw_pick1 pick1 vss {cwire}
Cw_pick1_n0 pick1_n0 vss {cwire}
Cw_pick1_n1 pick1_n1 vss {cwire}
Cw_pick2_b pick2_b vss {cwire}
Cw_pick2 pick2 vss {cwire}
Cw_pick2_n0 pick2_n0 vss {cwire}
Cw_pick2_n1 pick2_n1 vss {cwire}
Cw_pick3_b pick3_b vss {cwire}
Cw_pick3 pick3 vss {cwire}
Cw_pick3_n0 pick3_n0 vss {cwire}
Cw_pick3_n1 pick3_n1 vss {cwire}
Cw_pick4_b pick4_b vss {cwire}
Cw_pick4 pick4 vss {cwire}
Cw_pick4_n0 pick4_n0 vss {cwire}
Cw_pick4_n1 pick4_n1 vss {cwire}
Cw_pick5_b pick5_b vss {cwire}
Cw_pick5 pick5 vss {cwire}
Cw_pick5_n0 pick5_n0 vss {cwire}
Cw_pick5_n1 pick5_n1 vss {cwire}
Cw_pick6_b pick6_b vss {cwire}
Cw_pick6 pick6 vss {cwire}
Cw_pick6_n0 pick6_n0 vss {cwire}
Cw_pick6_n1 pick6_n1 vss {cwire}
Cw_pick7_b pick7_b vss {cwire}
Cw_pick7 pick7 vss {cwire}
Cw_pick7_n0 pick7_n0 vss {cwire}
Cw_pick7_n1 pick7_n1 vss {cwire}
Cw_group0 group0 vss {cwire}
Cw_group0_p0 group0_p0 vss {cwire}
Cw_group0_p1 group0_p1 vss {cwire}
Cw_group1 group1 vss {cwire}
Cw_group1_p0 group1_p0 vss {cwire}
Cw_group1_p1 group1_p1 vss {cwire}
Cw_group2_b group2_b vss {cwire}
Cw_group2_n0 group2_n0 vss {cwire}
Cw_group2_n1 group2_n1 vss {cwire}
Cw_group3_b group3_b vss {cwire}
Cw_group3_n0 group3_n0 vss {cwire}
Cw_group3_n1 group3_n1 vss {cwire}
Cw_bus0 bus0 vss {cwire}
Cw_bus1 bus1 vss {cwire}
Cw_bus2 bus2 vss {cwire}
Cw_bus3 bus3 vss {cwire}
Cw_bus32 bus32 vss {cwire}
Cw_mid_bus mid_bus vss {cwire}

.ends zq_bridge
