.subckt zq_replica en tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zq zqd vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* ENABLE
* The pull-down replica is enabled by an active-low input, so en is inverted here.
Nen_p en_b en vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ static, drives only the enable gates of leg C
Nen_n en_b en vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ static, matched to Nen_p

* PULL-UP REPLICAS
* The bit gate is tied on and the leg enable does the switching. Every leg keeps both trim codes,
* so its off side leaks exactly as a driver leg does.
xleg_a vdd vdd en vdd tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zq_leg vdd vss tx_leg $ one unit leg, the driver's own at the same code, against the reference through Rtarget
xleg_b vdd vdd en vdd tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zqd vdd vss tx_leg $ as xleg_a, the trimmed pull-up that leg C is matched to

* ZQ TARGET
* Leg A reaches the pin through 7.5 ohm, so the search ends with the leg, and the driver with it,
* about 3% below the reference. The driver's incremental impedance with the tap on is 3 to 7% above
* its large-signal value at VDDQ/2, and the offset centres both in 48 ohm +-10%.
Rtarget zq_leg zq {7.5*rspread} $ the leg's own resistor material, so it follows rspread

* PULL-DOWN REPLICA
xleg_c vss vss vss en_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zqd vdd vss tx_leg $ one unit leg, the driver's own pull-down

* WIRE LOAD
Cen_b en_b vss {cwire}
Czqd zqd vss {cwire}
Czq_leg zq_leg vss {cwire}
.ends zq_replica
