* rx_slicer: StrongARM comparator with an SR latch, one read bit a strobe edge
* Pins: in (in, DQ pad), vref (in, from rx_vref), clk (in, delayed strobe), q, qb (out, held until
* the next decision)
* Function: q = in > vref on the rising edge of clk; dvt sets the input offset as delvtrand
* At tt: aperture 5.3 ps (benches/slicer_timing.sp), 0.6 to 0.9 fF on in while it evaluates
.subckt rx_slicer in vref clk q qb vdd vss params: dvt=0

* INPUT PAIR AND TAIL
* Mismatch is 15 mV sigma across the pair and is applied as delvtrand on Nin alone. Its sign is
* inverted: dvt = -0.04490 puts the threshold 45 mV above vref (3 sigma), dvt = +0.04510 45 mV below.
Nin xn in tail vss nmos_lvt l=20n nfin=12 delvtrand={dvt} $ 12 fins keep the aperture under 10 ps at ss with doubled wire load, for under 0.9 fF on the pad
Nref xp vref tail vss nmos_lvt l=20n nfin=12 $ matched to Nin
Ntail tail clk vss vss nmos_lvt l=20n nfin=20 $ wide so the tail is fully on within the 15 ps clock edge

* REGENERATION
Ncrossn on op xn vss nmos_lvt l=20n nfin=4 $ regenerates fast against the input pair's drain capacitance
Ncrossp op on xp vss nmos_lvt l=20n nfin=4 $ matched to Ncrossn
Nupn on op vdd vdd pmos_lvt l=20n nfin=3 $ holds the winning side high
Nupp op on vdd vdd pmos_lvt l=20n nfin=3 $ matched to Nupn

* PRECHARGE
Nprechn on clk vdd vdd pmos_lvt l=20n nfin=1 $ one fin restores the output well within 125 ps
Nprechp op clk vdd vdd pmos_lvt l=20n nfin=1 $ matched to Nprechn
Nprechxn xn clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the input pair's drains so no decision is carried over
Nprechxp xp clk vdd vdd pmos_lvt l=20n nfin=1 $ matched to Nprechxn

* OUTPUT INVERTERS
Ninvupn rn on vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the same load on on and op
Ninvdnn rn on vss vss nmos_lvt l=20n nfin=1 $ minimum
Ninvupp rp op vdd vdd pmos_lvt l=20n nfin=1 $ matched to Ninvupn
Ninvdnp rp op vss vss nmos_lvt l=20n nfin=1 $ matched to Ninvdnn

* SR LATCH
* on falls when in > vref, so its PMOS sets q while rn clears qb
Nsetq q on vdd vdd pmos_lvt l=20n nfin=2 $ overpowers the 1-fin keeper
Nclrq q rp vss vss nmos_lvt l=20n nfin=2 $ overpowers the 1-fin keeper
Nsetqb qb op vdd vdd pmos_lvt l=20n nfin=2 $ matched to Nsetq
Nclrqb qb rn vss vss nmos_lvt l=20n nfin=2 $ matched to Nclrq
Nkeepupq q qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper, holds q through precharge
Nkeepdnq q qb vss vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nkeepupqb qb q vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nkeepdnqb qb q vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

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
