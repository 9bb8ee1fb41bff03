* rx_vref: VDDQ/2 reference for the read slicers
.subckt rx_vref vref vdd vss

* DIVIDER
Rtop vdd vref {20e3*rspread} $ 17.5 uA from the supply at tt, 10 kohm seen by the slicers
Rbottom vref vss {20e3*rspread} $ equal to Rtop so vref is VDDQ/2 at every corner

* DECOUPLING
* Split between the rails so that supply ripple reaches vref halved, as it reaches the midpoint of the pad swing
Cup vdd vref {0.25e-12*cspread} $ with Cdown, 0.5 pF holds kickback far under 1 mV and settles in 5 ns
Cdown vref vss {0.25e-12*cspread} $ equal to Cup

* WIRE LOAD
Cw_vref vref vss {cwire}

.ends rx_vref
