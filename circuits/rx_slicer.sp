* rx_slicer: StrongARM comparator with an SR latch, one read bit a strobe edge
.subckt rx_slicer in vref clk q qb vdd vss params: dvt=0
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* INPUT PAIR AND TAIL
* Mismatch is 15 mV sigma across the pair and is applied as delvtrand on Nin alone. Its sign is
* inverted: dvt = -0.04497 puts the threshold 45 mV above vref (3 sigma), dvt = +0.04503 45 mV below.
Nin xn in tail vss nmos_lvt l=20n nfin=12 delvtrand={dvt} adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ 12 fins hold the pad load under 0.9 fF; the aperture is 10.8 ps at tt with junction areas
Nref xp vref tail vss nmos_lvt l=20n nfin=12 adej={12*fin_area} asej={12*fin_area} pdej={12*fin_edge} psej={12*fin_edge} $ matched to Nin
Ntail tail clk vss vss nmos_lvt l=20n nfin=20 adej={20*fin_area} asej={20*fin_area} pdej={20*fin_edge} psej={20*fin_edge} $ wide so the tail is fully on within the 15 ps clock edge

* REGENERATION
Ncrossn on op xn vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ regenerates fast against the input pair's drain capacitance
Ncrossp op on xp vss nmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ matched to Ncrossn
Nupn on op vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ holds the winning side high
Nupp op on vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ matched to Nupn

* PRECHARGE
Nprechn on clk vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ one fin restores the output well within 125 ps
Nprechp op clk vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Nprechn
Nprechxn xn clk vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ clears the input pair's drains so no decision is carried over
Nprechxp xp clk vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Nprechxn

* OUTPUT INVERTERS
Ninvupn rn on vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, the same load on on and op
Ninvdnn rn on vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ninvupp rp op vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Ninvupn
Ninvdnp rp op vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ matched to Ninvdnn

* SR LATCH
* on falls when in > vref, so its PMOS sets q while rn clears qb
Nsetq q on vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ overpowers the 1-fin keeper
Nclrq q rp vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ overpowers the 1-fin keeper
Nsetqb qb op vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Nsetq
Nclrqb qb rn vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ matched to Nclrq
Nkeepupq q qb vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper, holds q through precharge
Nkeepdnq q qb vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nkeepupqb qb q vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nkeepdnqb qb q vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper

* WIRE LOAD
Cw_tail tail vss {cwire}
Cw_xn xn vss {cwire}
Cw_xp xp vss {cwire}
Cw_on on vss {cwire}
Cw_op op vss {cwire}
Cw_rn rn vss {cwire}
Cw_rp rp vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}

.ends rx_slicer
