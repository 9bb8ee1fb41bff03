* rx_delay_line: read strobe delay, a tapped inverter chain with switched loads and a half-rate bank
* Pins: in (in, from rx_dqs_buffer), c0 to c6 (in, static code of the rate in use: c6 to c3 pick
* one of sixteen taps, c2 to c0 the fine load), rate_half (in, static, high at 4 Gb/s), out (out,
* dqs_d, even slicer and rx_deser2), outb (out, dqs_db, odd slicer)
* Function: out follows in and outb is its inverse, delayed by the code; rate_half doubles every
* cell and every fine load, so the code keeps its meaning and each step is about twice as long
* At tt (benches/delay_line.sp, schematic, pad to out, rising / falling): full rate 36.4 / 37.4 ps
* at code 0 and 413.4 / 416.3 ps at code 127, largest step 4.71 / 3.25 ps; half rate 39.7 / 40.9 ps
* at code 0 and 836.3 / 839.5 ps at code 127, largest step 8.55 / 8.24 ps, not monotonic
* (doc/notes/rx_delay_line-half-rate.md)
.subckt rx_delay_line in c0 c1 c2 c3 c4 c5 c6 rate_half out outb vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* COARSE CHAIN
* Fifteen cells of two loaded inverters give the taps tap1 to tap15, in phase with in
Nchain0_1_up s0 in vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ 4 to 5 keeps rise and fall equal, so the taps' TG load adds no duty error along the chain
Nchain0_1_down s0 in vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ about 18 ps a stage at ss with Cfix, settled well within a 125 ps half period
Nchain0_2_up tap1 s0 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain0_2_down tap1 s0 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain1_1_up s1 tap1 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain1_1_down s1 tap1 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain1_2_up tap2 s1 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain1_2_down tap2 s1 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain2_1_up s2 tap2 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain2_1_down s2 tap2 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain2_2_up tap3 s2 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain2_2_down tap3 s2 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain3_1_up s3 tap3 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain3_1_down s3 tap3 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain3_2_up tap4 s3 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain3_2_down tap4 s3 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain4_1_up s4 tap4 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain4_1_down s4 tap4 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain4_2_up tap5 s4 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain4_2_down tap5 s4 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain5_1_up s5 tap5 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain5_1_down s5 tap5 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain5_2_up tap6 s5 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain5_2_down tap6 s5 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain6_1_up s6 tap6 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain6_1_down s6 tap6 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain6_2_up tap7 s6 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain6_2_down tap7 s6 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain7_1_up s7 tap7 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain7_1_down s7 tap7 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain7_2_up tap8 s7 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain7_2_down tap8 s7 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain8_1_up s8 tap8 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain8_1_down s8 tap8 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain8_2_up tap9 s8 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain8_2_down tap9 s8 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain9_1_up s9 tap9 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain9_1_down s9 tap9 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain9_2_up tap10 s9 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain9_2_down tap10 s9 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain10_1_up s10 tap10 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain10_1_down s10 tap10 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain10_2_up tap11 s10 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain10_2_down tap11 s10 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain11_1_up s11 tap11 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain11_1_down s11 tap11 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain11_2_up tap12 s11 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain11_2_down tap12 s11 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain12_1_up s12 tap12 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain12_1_down s12 tap12 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain12_2_up tap13 s12 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain12_2_down tap13 s12 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain13_1_up s13 tap13 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain13_1_down s13 tap13 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain13_2_up tap14 s13 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain13_2_down tap14 s13 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain14_1_up s14 tap14 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain14_1_down s14 tap14 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Nchain14_2_up tap15 s14 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nchain0_1_up
Nchain14_2_down tap15 s14 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nchain0_1_down
Ndummy_up tail tap15 vdd vdd pmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ stands in for a sixteenth cell so tap15 is loaded like the others
Ndummy_down tail tap15 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ndummy_up

* CHAIN LOADS
* At full rate a cell is worth a little over the 7 fine steps at ss, where the fine range is
* widest against a cell, so the line stays monotonic at every corner
Cfix_s0 s0 vss {2.3e-15*cspread}
Cfix_tap1 tap1 vss {2.3e-15*cspread}
Cfix_s1 s1 vss {2.3e-15*cspread}
Cfix_tap2 tap2 vss {2.3e-15*cspread}
Cfix_s2 s2 vss {2.3e-15*cspread}
Cfix_tap3 tap3 vss {2.3e-15*cspread}
Cfix_s3 s3 vss {2.3e-15*cspread}
Cfix_tap4 tap4 vss {2.3e-15*cspread}
Cfix_s4 s4 vss {2.3e-15*cspread}
Cfix_tap5 tap5 vss {2.3e-15*cspread}
Cfix_s5 s5 vss {2.3e-15*cspread}
Cfix_tap6 tap6 vss {2.3e-15*cspread}
Cfix_s6 s6 vss {2.3e-15*cspread}
Cfix_tap7 tap7 vss {2.3e-15*cspread}
Cfix_s7 s7 vss {2.3e-15*cspread}
Cfix_tap8 tap8 vss {2.3e-15*cspread}
Cfix_s8 s8 vss {2.3e-15*cspread}
Cfix_tap9 tap9 vss {2.3e-15*cspread}
Cfix_s9 s9 vss {2.3e-15*cspread}
Cfix_tap10 tap10 vss {2.3e-15*cspread}
Cfix_s10 s10 vss {2.3e-15*cspread}
Cfix_tap11 tap11 vss {2.3e-15*cspread}
Cfix_s11 s11 vss {2.3e-15*cspread}
Cfix_tap12 tap12 vss {2.3e-15*cspread}
Cfix_s12 s12 vss {2.3e-15*cspread}
Cfix_tap13 tap13 vss {2.3e-15*cspread}
Cfix_s13 s13 vss {2.3e-15*cspread}
Cfix_tap14 tap14 vss {2.3e-15*cspread}
Cfix_s14 s14 vss {2.3e-15*cspread}
Cfix_tap15 tap15 vss {2.3e-15*cspread}

* HALF-RATE BANK
* rate_half puts a capacitor on one node of every cell, which doubles the cell. Even cells load
* their inner node and odd cells their tap, so the loads alternate in polarity and add no duty
* error along the chain. As for the fine loads, each foot's switch ties it to its node's idle rail.
Nrate_up rate_half_b rate_half vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nrate_down rate_half_b rate_half vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nhalf0 half0 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ on-resistance times Chalf about 3 ps at tt, short against the loaded stage
Chalf0 s0 half0 {9e-15*cspread} $ a little over the cell's own load on one node
Nhalf1 half1 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf1 tap2 half1 {9e-15*cspread}
Nhalf2 half2 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf2 s2 half2 {9e-15*cspread}
Nhalf3 half3 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf3 tap4 half3 {9e-15*cspread}
Nhalf4 half4 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf4 s4 half4 {9e-15*cspread}
Nhalf5 half5 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf5 tap6 half5 {9e-15*cspread}
Nhalf6 half6 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf6 s6 half6 {9e-15*cspread}
Nhalf7 half7 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf7 tap8 half7 {9e-15*cspread}
Nhalf8 half8 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf8 s8 half8 {9e-15*cspread}
Nhalf9 half9 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf9 tap10 half9 {9e-15*cspread}
Nhalf10 half10 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf10 s10 half10 {9e-15*cspread}
Nhalf11 half11 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf11 tap12 half11 {9e-15*cspread}
Nhalf12 half12 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf12 s12 half12 {9e-15*cspread}
Nhalf13 half13 rate_half vss vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ as Nhalf0, 4 to 5 against the PMOS
Chalf13 tap14 half13 {9e-15*cspread}
Nhalf14 half14 rate_half_b vdd vdd pmos_lvt l=20n nfin=15 adej={15*fin_area} asej={15*fin_area} pdej={15*fin_edge} psej={15*fin_edge} $ as Nhalf0
Chalf14 s14 half14 {9e-15*cspread}

* TAP SELECT
Nsel3_up c3_b c3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel3_down c3_b c3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel4_up c4_b c4 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel4_down c4_b c4 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel5_up c5_b c5 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel5_down c5_b c5 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel6_up c6_b c6 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nsel6_down c6_b c6 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
* One-hot select lines, pick_low from c4 c3 and pick_high from c6 c5, each a NOR of the
* bits or their inverses
Npick_low0_up1 pick_low0_mid c3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ two in series, so twice the fins
Npick_low0_up2 pick_low0 c4 pick_low0_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low0_down1 pick_low0 c3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Npick_low0_down2 pick_low0 c4 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Npick_low0_inv_up pick_low0_b pick_low0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Npick_low0_inv_down pick_low0_b pick_low0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Npick_low1_up1 pick_low1_mid c3_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low1_up2 pick_low1 c4 pick_low1_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low1_down1 pick_low1 c3_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_low1_down2 pick_low1 c4 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_low1_inv_up pick_low1_b pick_low1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_low1_inv_down pick_low1_b pick_low1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
Npick_low2_up1 pick_low2_mid c3 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low2_up2 pick_low2 c4_b pick_low2_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low2_down1 pick_low2 c3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_low2_down2 pick_low2 c4_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_low2_inv_up pick_low2_b pick_low2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_low2_inv_down pick_low2_b pick_low2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
Npick_low3_up1 pick_low3_mid c3_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low3_up2 pick_low3 c4_b pick_low3_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_low3_down1 pick_low3 c3_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_low3_down2 pick_low3 c4_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_low3_inv_up pick_low3_b pick_low3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_low3_inv_down pick_low3_b pick_low3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
Npick_high0_up1 pick_high0_mid c5 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high0_up2 pick_high0 c6 pick_high0_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high0_down1 pick_high0 c5 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high0_down2 pick_high0 c6 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high0_inv_up pick_high0_b pick_high0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_high0_inv_down pick_high0_b pick_high0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
Npick_high1_up1 pick_high1_mid c5_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high1_up2 pick_high1 c6 pick_high1_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high1_down1 pick_high1 c5_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high1_down2 pick_high1 c6 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high1_inv_up pick_high1_b pick_high1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_high1_inv_down pick_high1_b pick_high1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
Npick_high2_up1 pick_high2_mid c5 vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high2_up2 pick_high2 c6_b pick_high2_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high2_down1 pick_high2 c5 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high2_down2 pick_high2 c6_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high2_inv_up pick_high2_b pick_high2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_high2_inv_down pick_high2_b pick_high2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
Npick_high3_up1 pick_high3_mid c5_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high3_up2 pick_high3 c6_b pick_high3_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Npick_low0_up1
Npick_high3_down1 pick_high3 c5_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high3_down2 pick_high3 c6_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_down1
Npick_high3_inv_up pick_high3_b pick_high3 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_up
Npick_high3_inv_down pick_high3_b pick_high3 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Npick_low0_inv_down
* Two levels of four-way transmission gates, so every tap reaches the mux through two equal
* gates. Against a binary tree this takes two gates out of the code-0 path.
Ntg_quad0_0_n in pick_low0 quad0 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ wider gates load every tap with more overlap than they save in series resistance
Ntg_quad0_0_p in pick_low0_b quad0 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ matched to the NMOS half
Ntg_quad0_1_n tap1 pick_low1 quad0 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad0_1_p tap1 pick_low1_b quad0 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad0_2_n tap2 pick_low2 quad0 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad0_2_p tap2 pick_low2_b quad0 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad0_3_n tap3 pick_low3 quad0 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad0_3_p tap3 pick_low3_b quad0 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad1_0_n tap4 pick_low0 quad1 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad1_0_p tap4 pick_low0_b quad1 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad1_1_n tap5 pick_low1 quad1 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad1_1_p tap5 pick_low1_b quad1 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad1_2_n tap6 pick_low2 quad1 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad1_2_p tap6 pick_low2_b quad1 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad1_3_n tap7 pick_low3 quad1 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad1_3_p tap7 pick_low3_b quad1 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad2_0_n tap8 pick_low0 quad2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad2_0_p tap8 pick_low0_b quad2 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad2_1_n tap9 pick_low1 quad2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad2_1_p tap9 pick_low1_b quad2 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad2_2_n tap10 pick_low2 quad2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad2_2_p tap10 pick_low2_b quad2 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad2_3_n tap11 pick_low3 quad2 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad2_3_p tap11 pick_low3_b quad2 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad3_0_n tap12 pick_low0 quad3 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad3_0_p tap12 pick_low0_b quad3 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad3_1_n tap13 pick_low1 quad3 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad3_1_p tap13 pick_low1_b quad3 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad3_2_n tap14 pick_low2 quad3 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad3_2_p tap14 pick_low2_b quad3 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_quad3_3_n tap15 pick_low3 quad3 vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_quad3_3_p tap15 pick_low3_b quad3 vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_mux_0_n quad0 pick_high0 mux vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_mux_0_p quad0 pick_high0_b mux vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_mux_1_n quad1 pick_high1 mux vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_mux_1_p quad1 pick_high1_b mux vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_mux_2_n quad2 pick_high2 mux vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_mux_2_p quad2 pick_high2_b mux vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p
Ntg_mux_3_n quad3 pick_high3 mux vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_n
Ntg_mux_3_p quad3 pick_high3_b mux vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Ntg_quad0_0_p

* MUX INVERTER
Nmux_up mux_b mux vdd vdd pmos_lvt l=20n nfin=9 adej={9*fin_area} asej={9*fin_area} pdej={9*fin_edge} psej={9*fin_edge} $ drives half the fine load and the output split
Nmux_down mux_b mux vss vss nmos_lvt l=20n nfin=8 adej={8*fin_area} asej={8*fin_area} pdej={8*fin_edge} psej={8*fin_edge} $ 8 to 9 balances duty at ss and ff with the fine load on

* FINE LOADS
* Each load is a capacitor from the node to a foot that a switch ties to a rail. The foot follows the node
* when the switch is off, so only the switch's overlap and the foot's wire load remain, and a foot
* that idles on the far rail would clamp on the first edge. in idles low, so its switches are NMOS
* to vss. mux_b idles high, so its switches are PMOS to vdd driven by the inverted bit.
* Every bit loads both nodes equally, so no step depends on how well the two drivers match and
* their rise and fall errors cancel.
Nfine2_in foot2_in c2 vss vss nmos_lvt l=20n nfin=7 adej={7*fin_area} asej={7*fin_area} pdej={7*fin_edge} psej={7*fin_edge} $ on-resistance times the capacitor about 3 ps at tt, short against the edge
Cfine2_in in foot2_in {3.61e-15*cspread} $ 1.9 units
Nfine1_in foot1_in c1 vss vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ scaled with its capacitor, as Nfine2_in
Cfine1_in in foot1_in {1.843e-15*cspread} $ 0.97 units
Nfine0_in foot0_in c0 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ scaled with its capacitor, as Nfine2_in
Cfine0_in in foot0_in {1.016e-15*cspread} $ 0.535 units
Nfine2_sel_up c2_b c2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nfine2_sel_down c2_b c2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nfine2_mux foot2_mux c2_b vdd vdd pmos_lvt l=20n nfin=7 adej={7*fin_area} asej={7*fin_area} pdej={7*fin_edge} psej={7*fin_edge} $ as Nfine2_in
Cfine2_mux mux_b foot2_mux {3.61e-15*cspread} $ 1.9 units
Nfine1_sel_up c1_b c1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nfine1_sel_down c1_b c1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nfine1_mux foot1_mux c1_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ as Nfine1_in
Cfine1_mux mux_b foot1_mux {1.843e-15*cspread} $ 0.97 units
Nfine0_sel_up c0_b c0 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nfine0_sel_down c0_b c0 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static select, minimum
Nfine0_mux foot0_mux c0_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nfine0_in
Cfine0_mux mux_b foot0_mux {1.016e-15*cspread} $ 0.535 units

* HALF-RATE FINE LOADS
* A second set of fine loads, each switched by its bit and rate_half in series, doubles the fine
* range with the cells
Nhfine2_in_rate hfoot2_in rate_half hmid2_in vss nmos_lvt l=20n nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_edge} psej={10*fin_edge} $ two in series, each as wide as a full-rate switch of the same capacitor, as the half-rate steps are longer
Nhfine2_in hmid2_in c2 vss vss nmos_lvt l=20n nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_edge} psej={10*fin_edge} $ as Nhfine2_in_rate
Chfine2_in in hfoot2_in {4.845e-15*cspread} $ 1.9 half-rate units
Nhfine1_in_rate hfoot1_in rate_half hmid1_in vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ scaled with its capacitor, as Nhfine2_in_rate
Nhfine1_in hmid1_in c1 vss vss nmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Nhfine1_in_rate
Chfine1_in in hfoot1_in {2.856e-15*cspread} $ 1.12 half-rate units
Nhfine0_in_rate hfoot0_in rate_half hmid0_in vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ scaled with its capacitor, as Nhfine2_in_rate
Nhfine0_in hmid0_in c0 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nhfine0_in_rate
Chfine0_in in hfoot0_in {1.555e-15*cspread} $ 0.61 half-rate units
Nhfine2_mux_rate hfoot2_mux rate_half_b hmid2_mux vdd pmos_lvt l=20n nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_edge} psej={10*fin_edge} $ as Nhfine2_in_rate
Nhfine2_mux hmid2_mux c2_b vdd vdd pmos_lvt l=20n nfin=10 adej={10*fin_area} asej={10*fin_area} pdej={10*fin_edge} psej={10*fin_edge} $ as Nhfine2_in_rate
Chfine2_mux mux_b hfoot2_mux {4.845e-15*cspread} $ 1.9 half-rate units
Nhfine1_mux_rate hfoot1_mux rate_half_b hmid1_mux vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Nhfine1_in_rate
Nhfine1_mux hmid1_mux c1_b vdd vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ as Nhfine1_in_rate
Chfine1_mux mux_b hfoot1_mux {2.856e-15*cspread} $ 1.12 half-rate units
Nhfine0_mux_rate hfoot0_mux rate_half_b hmid0_mux vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nhfine0_in_rate
Nhfine0_mux hmid0_mux c0_b vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nhfine0_in_rate
Chfine0_mux mux_b hfoot0_mux {1.555e-15*cspread} $ 0.61 half-rate units

* OUTPUT SPLIT
* out passes a transmission gate where outb passes an inverter, so the two edges leave together
Npass_n mux_b vdd pass vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ delay matched to Nsplit
Npass_p mux_b vss pass vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Npass_n
Nsplit_up split mux_b vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ input load equal to the pass path
Nsplit_down split mux_b vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Nsplit_up
Nout_up out pass vdd vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ a slicer clock and the deserialiser input, about 2 fF
Nout_down out pass vss vss nmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ as Nout_up
Noutb_up outb split vdd vdd pmos_lvt l=20n nfin=6 adej={6*fin_area} asej={6*fin_area} pdej={6*fin_edge} psej={6*fin_edge} $ equal to Nout_up
Noutb_down outb split vss vss nmos_lvt l=20n nfin=5 adej={5*fin_area} asej={5*fin_area} pdej={5*fin_edge} psej={5*fin_edge} $ equal to Nout_down

* WIRE LOAD
Cw_s0 s0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_tap6 tap6 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_tap7 tap7 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_tap8 tap8 vss {cwire}
Cw_s8 s8 vss {cwire}
Cw_tap9 tap9 vss {cwire}
Cw_s9 s9 vss {cwire}
Cw_tap10 tap10 vss {cwire}
Cw_s10 s10 vss {cwire}
Cw_tap11 tap11 vss {cwire}
Cw_s11 s11 vss {cwire}
Cw_tap12 tap12 vss {cwire}
Cw_s12 s12 vss {cwire}
Cw_tap13 tap13 vss {cwire}
Cw_s13 s13 vss {cwire}
Cw_tap14 tap14 vss {cwire}
Cw_s14 s14 vss {cwire}
Cw_tap15 tap15 vss {cwire}
Cw_tail tail vss {cwire}
Cw_c3_b c3_b vss {cwire}
Cw_c4_b c4_b vss {cwire}
Cw_c5_b c5_b vss {cwire}
Cw_c6_b c6_b vss {cwire}
Cw_pick_low0 pick_low0 vss {cwire}
Cw_pick_low0_b pick_low0_b vss {cwire}
Cw_pick_low0_mid pick_low0_mid vss {cwire}
Cw_pick_low1 pick_low1 vss {cwire}
Cw_pick_low1_b pick_low1_b vss {cwire}
Cw_pick_low1_mid pick_low1_mid vss {cwire}
Cw_pick_low2 pick_low2 vss {cwire}
Cw_pick_low2_b pick_low2_b vss {cwire}
Cw_pick_low2_mid pick_low2_mid vss {cwire}
Cw_pick_low3 pick_low3 vss {cwire}
Cw_pick_low3_b pick_low3_b vss {cwire}
Cw_pick_low3_mid pick_low3_mid vss {cwire}
Cw_pick_high0 pick_high0 vss {cwire}
Cw_pick_high0_b pick_high0_b vss {cwire}
Cw_pick_high0_mid pick_high0_mid vss {cwire}
Cw_pick_high1 pick_high1 vss {cwire}
Cw_pick_high1_b pick_high1_b vss {cwire}
Cw_pick_high1_mid pick_high1_mid vss {cwire}
Cw_pick_high2 pick_high2 vss {cwire}
Cw_pick_high2_b pick_high2_b vss {cwire}
Cw_pick_high2_mid pick_high2_mid vss {cwire}
Cw_pick_high3 pick_high3 vss {cwire}
Cw_pick_high3_b pick_high3_b vss {cwire}
Cw_pick_high3_mid pick_high3_mid vss {cwire}
Cw_quad0 quad0 vss {cwire}
Cw_quad1 quad1 vss {cwire}
Cw_quad2 quad2 vss {cwire}
Cw_quad3 quad3 vss {cwire}
Cw_mux mux vss {cwire}
Cw_mux_b mux_b vss {cwire}
Cw_foot2_in foot2_in vss {cwire}
Cw_foot1_in foot1_in vss {cwire}
Cw_foot0_in foot0_in vss {cwire}
Cw_foot2_mux foot2_mux vss {cwire}
Cw_foot1_mux foot1_mux vss {cwire}
Cw_foot0_mux foot0_mux vss {cwire}
Cw_c2_b c2_b vss {cwire}
Cw_c1_b c1_b vss {cwire}
Cw_c0_b c0_b vss {cwire}
Cw_rate_half_b rate_half_b vss {cwire}
Cw_half0 half0 vss {cwire}
Cw_half1 half1 vss {cwire}
Cw_half2 half2 vss {cwire}
Cw_half3 half3 vss {cwire}
Cw_half4 half4 vss {cwire}
Cw_half5 half5 vss {cwire}
Cw_half6 half6 vss {cwire}
Cw_half7 half7 vss {cwire}
Cw_half8 half8 vss {cwire}
Cw_half9 half9 vss {cwire}
Cw_half10 half10 vss {cwire}
Cw_half11 half11 vss {cwire}
Cw_half12 half12 vss {cwire}
Cw_half13 half13 vss {cwire}
Cw_half14 half14 vss {cwire}
Cw_hfoot2_in hfoot2_in vss {cwire}
Cw_hfoot1_in hfoot1_in vss {cwire}
Cw_hfoot0_in hfoot0_in vss {cwire}
Cw_hmid2_in hmid2_in vss {cwire}
Cw_hmid1_in hmid1_in vss {cwire}
Cw_hmid0_in hmid0_in vss {cwire}
Cw_hfoot2_mux hfoot2_mux vss {cwire}
Cw_hfoot1_mux hfoot1_mux vss {cwire}
Cw_hfoot0_mux hfoot0_mux vss {cwire}
Cw_hmid2_mux hmid2_mux vss {cwire}
Cw_hmid1_mux hmid1_mux vss {cwire}
Cw_hmid0_mux hmid0_mux vss {cwire}
Cw_pass pass vss {cwire}
Cw_split split vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}

.ends rx_delay_line
