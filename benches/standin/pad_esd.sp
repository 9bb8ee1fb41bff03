.subckt pad_esd pad vdd vss
Cpad pad vss 250f
.ends
