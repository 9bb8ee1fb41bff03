* zq_bridge: tapped reference ladder for the ZQ and duty comparator
* Pins: s0 to s5 (in, tap code, s0 the LSB, static during a check), vmid (out, tap 16), vref (out,
* the tap of the code), both to the comparator
* Function: 33 taps from vdd to vss, tap k at VDDQ*(1/2 + (k-16)/175), 4 mV steps at 0.70 V;
* vref is tap s[5:0] through a six-level pass-gate tree, and codes 32 to 63 all give tap 32; vmid
* is tap 16 through a chain matched to the tree's path
* At tt: 300 uA in the ladder; the comparator's input settles within 0.25 mV 403 ps after the
* worst tap change, 518 ps at ss (benches/comparator_kickback.sp, schematic)
.subckt zq_bridge s0 s1 s2 s3 s4 s5 vmid vref vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* LADDER
* Every resistor is built from the same unit, so the taps hold their ratio to vdd at every corner.
* The end sections are 71.5 units each. 300 uA at tt keeps the taps stiff enough that the charge a
* tap change draws from them is back within about half a clock at ss.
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
Nsel0_up s0_b s0 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ switches the tree gates within about 30 ps
Nsel0_down s0_b s0 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_up
Nsel1_up s1_b s1 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_up
Nsel1_down s1_b s1 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_down
Nsel2_up s2_b s2 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_up
Nsel2_down s2_b s2 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_down
Nsel3_up s3_b s3 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_up
Nsel3_down s3_b s3 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_down
Nsel4_up s4_b s4 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_up
Nsel4_down s4_b s4 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_down
Nsel5_up s5_b s5 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_up
Nsel5_down s5_b s5 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsel0_down

* TAP TREE
* Levels 0 to 3 pass taps 0 to 15 on NMOS and taps 16 to 31 on PMOS, each device with at least
* VDDQ/2 of drive, which halves the device count of a full transmission-gate tree at the same
* resistance. Levels 4 and 5 carry every tap and use transmission gates.
Xmux0_0 tap0 tap1 s0 s0_b m0_0 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_1 tap2 tap3 s0 s0_b m0_1 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_2 tap4 tap5 s0 s0_b m0_2 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_3 tap6 tap7 s0 s0_b m0_3 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_4 tap8 tap9 s0 s0_b m0_4 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_5 tap10 tap11 s0 s0_b m0_5 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_6 tap12 tap13 s0 s0_b m0_6 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_7 tap14 tap15 s0 s0_b m0_7 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux0_8 tap16 tap17 s0 s0_b m0_8 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_9 tap18 tap19 s0 s0_b m0_9 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_10 tap20 tap21 s0 s0_b m0_10 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_11 tap22 tap23 s0 s0_b m0_11 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_12 tap24 tap25 s0 s0_b m0_12 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_13 tap26 tap27 s0 s0_b m0_13 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_14 tap28 tap29 s0 s0_b m0_14 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux0_15 tap30 tap31 s0 s0_b m0_15 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux1_0 m0_0 m0_1 s1 s1_b m1_0 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux1_1 m0_2 m0_3 s1 s1_b m1_1 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux1_2 m0_4 m0_5 s1 s1_b m1_2 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux1_3 m0_6 m0_7 s1 s1_b m1_3 vdd vss zq_bridge_nmux fins=4 $ NMOS pass pair for taps below VDDQ/2, where it has the most drive
Xmux1_4 m0_8 m0_9 s1 s1_b m1_4 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux1_5 m0_10 m0_11 s1 s1_b m1_5 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux1_6 m0_12 m0_13 s1 s1_b m1_6 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux1_7 m0_14 m0_15 s1 s1_b m1_7 vdd vss zq_bridge_pmux fins=6 $ PMOS pass pair, 1.5 times the NMOS side for the same resistance
Xmux2_0 m1_0 m1_1 s2 s2_b m2_0 vdd vss zq_bridge_nmux fins=6 $ NMOS pair, wider than level 0 and 1 because it carries the branches below it
Xmux2_1 m1_2 m1_3 s2 s2_b m2_1 vdd vss zq_bridge_nmux fins=6 $ NMOS pair, wider than level 0 and 1 because it carries the branches below it
Xmux2_2 m1_4 m1_5 s2 s2_b m2_2 vdd vss zq_bridge_pmux fins=8 $ PMOS pair, wider than the NMOS pair of its level for about its resistance
Xmux2_3 m1_6 m1_7 s2 s2_b m2_3 vdd vss zq_bridge_pmux fins=8 $ PMOS pair, wider than the NMOS pair of its level for about its resistance
Xmux3_0 m2_0 m2_1 s3 s3_b m3_0 vdd vss zq_bridge_nmux fins=6 $ NMOS pair, wider than level 0 and 1 because it carries the branches below it
Xmux3_1 m2_2 m2_3 s3 s3_b m3_1 vdd vss zq_bridge_pmux fins=8 $ PMOS pair, wider than the NMOS pair of its level for about its resistance
Xmux4 m3_0 m3_1 s4 s4_b low vdd vss zq_bridge_tgmux fins=6 $ transmission gate, carries taps on both sides of VDDQ/2
Xmux5 low tap32 s5 s5_b vref vdd vss zq_bridge_tgmux fins=6 $ transmission gate, carries taps on both sides of VDDQ/2

* MIDPOINT
* tap 16 through one always-on device of each level of its tree path, so vmid and vref at code 16
* see the same series resistance and the same kickback
Nmid0 mid0 vss tap16 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as the level 0 PMOS of the tree
Nmid1 mid1 vss mid0 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as the level 1 PMOS of the tree
Nmid2 mid2 vss mid1 vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as the level 2 PMOS of the tree
Nmid3 mid3 vss mid2 vdd pmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ as the level 3 PMOS of the tree
Nmid4_n mid4 vdd mid3 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as the level 4 gates of the tree
Nmid4_p mid4 vss mid3 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as the level 4 gates of the tree
Nmid5_n vmid vdd mid4 vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as the level 5 gates of the tree
Nmid5_p vmid vss mid4 vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as the level 5 gates of the tree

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
Cw_m0_0 m0_0 vss {cwire}
Cw_m0_1 m0_1 vss {cwire}
Cw_m0_2 m0_2 vss {cwire}
Cw_m0_3 m0_3 vss {cwire}
Cw_m0_4 m0_4 vss {cwire}
Cw_m0_5 m0_5 vss {cwire}
Cw_m0_6 m0_6 vss {cwire}
Cw_m0_7 m0_7 vss {cwire}
Cw_m0_8 m0_8 vss {cwire}
Cw_m0_9 m0_9 vss {cwire}
Cw_m0_10 m0_10 vss {cwire}
Cw_m0_11 m0_11 vss {cwire}
Cw_m0_12 m0_12 vss {cwire}
Cw_m0_13 m0_13 vss {cwire}
Cw_m0_14 m0_14 vss {cwire}
Cw_m0_15 m0_15 vss {cwire}
Cw_m1_0 m1_0 vss {cwire}
Cw_m1_1 m1_1 vss {cwire}
Cw_m1_2 m1_2 vss {cwire}
Cw_m1_3 m1_3 vss {cwire}
Cw_m1_4 m1_4 vss {cwire}
Cw_m1_5 m1_5 vss {cwire}
Cw_m1_6 m1_6 vss {cwire}
Cw_m1_7 m1_7 vss {cwire}
Cw_m2_0 m2_0 vss {cwire}
Cw_m2_1 m2_1 vss {cwire}
Cw_m2_2 m2_2 vss {cwire}
Cw_m2_3 m2_3 vss {cwire}
Cw_m3_0 m3_0 vss {cwire}
Cw_m3_1 m3_1 vss {cwire}
Cw_low low vss {cwire}
Cw_mid0 mid0 vss {cwire}
Cw_mid1 mid1 vss {cwire}
Cw_mid2 mid2 vss {cwire}
Cw_mid3 mid3 vss {cwire}
Cw_mid4 mid4 vss {cwire}

.ends zq_bridge

.subckt zq_bridge_nmux low high s s_b out vdd vss params: fins=4
.param fin_area=2.2e-16 fin_edge=81e-9
Nlow out s_b low vss nmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ passes low while s is low, taps below VDDQ/2 only
Nhigh out s high vss nmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ as Nlow
.ends zq_bridge_nmux

.subckt zq_bridge_pmux low high s s_b out vdd vss params: fins=6
.param fin_area=2.2e-16 fin_edge=81e-9
Nlow out s low vdd pmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ passes low while s is low, taps at or above VDDQ/2 only
Nhigh out s_b high vdd pmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ as Nlow
.ends zq_bridge_pmux

.subckt zq_bridge_tgmux low high s s_b out vdd vss params: fins=6
.param fin_area=2.2e-16 fin_edge=81e-9
Nlow_n out s_b low vss nmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ passes low while s is low
Nlow_p out s low vdd pmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ matched to Nlow_n for any tap
Nhigh_n out s high vss nmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ as Nlow_n
Nhigh_p out s_b high vdd pmos_lvt l=20n nfin={fins} adej={fins*fin_area} asej={fins*fin_area} pdej={fins*fin_edge} psej={fins*fin_edge} $ as Nlow_p
.ends zq_bridge_tgmux
