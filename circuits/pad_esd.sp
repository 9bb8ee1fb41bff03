* pad_esd: pad metal and ESD diodes of one DQ or DQS pin
.subckt pad_esd pad vdd vss
* The pad metal and the down diode face the substrate, the up diode sits in the vdd well.
Cpad_vss pad vss {175e-15*cspread}
Cpad_vdd pad vdd {75e-15*cspread}
.ends pad_esd
