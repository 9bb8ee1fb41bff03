.subckt tx_leg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd vss params: half=0
* a linear 240 ohm leg (480 ohm with half=1), switched smoothly by its gates and enables
Bup vdd pad I = (0.5 + 0.5 * tanh(40 * (v(gpu) - 0.35))) * (v(en_pu) > 0.35 ? 1 : 0) * (v(vdd) - v(pad)) / (240 * (1 + half))
Bdown pad vss I = (0.5 - 0.5 * tanh(40 * (v(gpd) - 0.35))) * (v(en_pd_b) < 0.35 ? 1 : 0) * v(pad) / (240 * (1 + half))
Cleg pad vss 20f
.ends
