* zq_replica: driver leg replicas for the ZQ calibration, three unit legs
* Pins: en (in, replicas on while high, static), tpb0..tpb3 (in, pull-up trim, active low),
* tn0..tn3 (in, pull-down trim, active high), zq (out, pin with the 240 ohm reference to vss),
* zqd (out, internal pull-up against pull-down node)
* Function: leg A pulls zq up at the pull-up code, so zq sits at VDDQ/2 when the leg is 240 ohm.
* Leg B pulls zqd up at the same code and leg C pulls it down at the pull-down code, so zqd sits at
* VDDQ/2 when the pull-down matches the trimmed pull-up. en low turns every leg off.
* At tt: zq at 349.98 mV with leg A at code 6 against 240 ohm, 8 mV a code near VDDQ/2; zqd at
* 349.98 mV with legs B and C at codes 6 (blocks bench through zq_check.sp, schematic)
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
xleg_a vdd vdd en vdd tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zq vdd vss tx_leg $ one unit leg, the driver's own at the same code against 240 ohm
xleg_b vdd vdd en vdd tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zqd vdd vss tx_leg $ as xleg_a, the trimmed pull-up that leg C is matched to

* PULL-DOWN REPLICA
xleg_c vss vss vss en_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zqd vdd vss tx_leg $ one unit leg, the driver's own pull-down

* WIRE LOAD
Cen_b en_b vss {cwire}
Czqd zqd vss {cwire}
.ends zq_replica
