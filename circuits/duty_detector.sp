* duty_detector: RC average of the DQS pad for the duty loop
.subckt duty_detector pad en avg vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* ENABLE
Nen_n en_b en vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, minimum
Nen_p en_b en vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ static, minimum

* PAD SWITCH
Ngate_n pad en tap vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ on resistance a small part of Rin, so its change with the pad level moves avg little
Ngate_p pad en_b tap vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ as Ngate_n, passes the top of the swing

* AVERAGING LADDER
Rin tap mid {20k*rspread} $ loads the pad with about 20 kohm at the strobe frequency
Cmid mid vss {200f*cspread} $ first pole near 8 MHz with Rin and Rout
Rout mid avg {10k*rspread} $ second pole, ripple falls with the square of the frequency
Cavg avg vss {400f*cspread} $ the larger capacitor at the output takes the comparator's kickback

* WIRE LOAD
Cen_b en_b vss {cwire}
Ctap tap vss {cwire}
.ends duty_detector
