.subckt rx_vref vref vdd vss
Rtop vdd vref 5k
Rbottom vref vss 5k
Cdecouple vref vss 200f
.ends
