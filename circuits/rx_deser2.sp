* rx_deser2: strobe divider and 1:2 demux of the slicer streams
.subckt rx_deser2 dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd vss
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* ACTIVITY TIMER
* timer is held at vdd while dqs_d is high and drained by Rtimer while it is low. It falls below the
* reset NOR's threshold only when dqs_d has been low for longer than a half-rate half period at ff,
* so the reset waits for the last delayed strobe edge at either rate and any code. A shut gate
* forces rx_dqs_buffer's output low, so dqs_d always comes to rest low.
Ntimer_charge timer dqs_db vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ refills Ctimer within a full-rate high phase at ss
Rtimer timer vss {120e3*rspread} $ with Ctimer 481 ps of low strobe before the reset at tt, 363 ps at ff, about 598 ps at ss
Ctimer timer vss {5e-15*cspread} $ large against the NOR's gates, so the RC sets the time

* RESET
* rst = NOR(gate, timer), so it drops as soon as the gate opens
Nrst_up1 rst_mid gate vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ two in series, so twice the fins
Nrst_up2 rst timer rst_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nrst_up1
Nrst_down1 rst gate vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nrst_down2 rst timer vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nrstb_up rst_b rst vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nrstb_down rst_b rst vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum

* DIVIDER
* A toggle flop on the delayed strobe. The master output m falls on the first falling edge of a
* nibble and rises on the second, the slave output s rises on the first rising edge and falls on
* the second. Reset holds m high and s low, the state that every whole nibble ends in, so neither
* entering nor leaving reset makes an edge.
Ndiv_mpass_n s_b dqs_db div_a vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, one gate of strobe load
Ndiv_mpass_p s_b dqs_d div_a vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndiv_mnor_up1 div_mnor_mid rst vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ two in series, so twice the fins
Ndiv_mnor_up2 m_b div_a div_mnor_mid vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ndiv_mnor_up1
Ndiv_mnor_down1 m_b div_a vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndiv_mnor_down2 m_b rst vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndiv_mkeep_up div_mkeep_p m_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_mkeep_upclk div_a dqs_db div_mkeep_p vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_mkeep_downclk div_a dqs_d div_mkeep_n vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_mkeep_down div_mkeep_n m_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_m_up m m_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ drives take0, the slave and the register clock chain
Ndiv_m_down m m_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ndiv_m_up

Ndiv_spass_n m dqs_d div_b vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, one gate of strobe load
Ndiv_spass_p m dqs_db div_b vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndiv_snand_up1 s_b div_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndiv_snand_up2 s_b rst_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Ndiv_snand_down1 s_b div_b div_snand_mid vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ two in series, so twice the fins
Ndiv_snand_down2 div_snand_mid rst_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ndiv_snand_down1
Ndiv_skeep_up div_skeep_p s_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_skeep_upclk div_b dqs_d div_skeep_p vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_skeep_downclk div_b dqs_db div_skeep_n vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_skeep_down div_skeep_n s_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Ndiv_s_up s s_b vdd vdd pmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ drives take1 and the master
Ndiv_s_down s s_b vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Ndiv_s_up

* FIRST HALF OF THE NIBBLE
* take0 keeps the even bit of the first falling edge (m falls), take1 the odd bit of the second
* rising edge (s falls), until the register takes them
Xtake0 q_even m m_b taken0 vdd vss rx_deser2_flop
Xtake1 q_odd s s_b taken1 vdd vss rx_deser2_flop

* REGISTER CLOCK
* A copy of m's rising edge, delayed past the odd slicer's clock-to-q at ss, so that r3 is the new
* odd bit. The same edge closes the nibble at the end of a burst, when no strobe edge follows.
Nclkdel1_up clkdel1 m vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, the load sets the delay
Nclkdel1_down clkdel1 m vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Cclkdel1 clkdel1 vss {0.5e-15*cspread} $ sets clk_reg 78 ps after the strobe edge at tt, 111 ps at ss
Nclkdel2_up clkdel2 clkdel1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nclkdel1_up
Nclkdel2_down clkdel2 clkdel1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nclkdel1_down
Cclkdel2 clkdel2 vss {0.5e-15*cspread} $ as Cclkdel1
Nclkdel3_up clkdel3 clkdel2 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nclkdel1_up
Nclkdel3_down clkdel3 clkdel2 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nclkdel1_down
Cclkdel3 clkdel3 vss {0.5e-15*cspread} $ as Cclkdel1
Nclkreg_up clk_reg clkdel3 vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ four register flops and clk_reg_b
Nclkreg_down clk_reg clkdel3 vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ 3 to 2 for equal edges
Nclkregb_up clk_reg_b clk_reg vdd vdd pmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ four register flops and the clk_rd chain
Nclkregb_down clk_reg_b clk_reg vss vss nmos_lvt l=20n nfin=2 adej={2*fin_area} asej={2*fin_area} pdej={2*fin_edge} psej={2*fin_edge} $ as Nclkreg_down

* NIBBLE REGISTER
* r0 and r1 come from take0 and take1, r2 and r3 straight from the slicers
Xreg0 taken0 clk_reg_b clk_reg r0 vdd vss rx_deser2_flop out_fins=2
Xreg1 taken1 clk_reg_b clk_reg r1 vdd vss rx_deser2_flop out_fins=2
Xreg2 q_even clk_reg_b clk_reg r2 vdd vss rx_deser2_flop out_fins=2
Xreg3 q_odd clk_reg_b clk_reg r3 vdd vss rx_deser2_flop out_fins=2

* READ CLOCK
* clk_rd rises after r0 to r3 have settled and well before they next change
Nrddel1_up rddel1 clk_reg_b vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, the load sets the delay
Nrddel1_down rddel1 clk_reg_b vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Crddel1 rddel1 vss {2e-15*cspread} $ puts clk_rd about 54 ps after r0 to r3 at tt
Nrddel2_up rddel2 rddel1 vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nrddel1_up
Nrddel2_down rddel2 rddel1 vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ as Nrddel1_down
Crddel2 rddel2 vss {2e-15*cspread} $ as Crddel1
Nclkrd_up clk_rd rddel2 vdd vdd pmos_lvt l=20n nfin=4 adej={4*fin_area} asej={4*fin_area} pdej={4*fin_edge} psej={4*fin_edge} $ drives the read FIFO's clock
Nclkrd_down clk_rd rddel2 vss vss nmos_lvt l=20n nfin=3 adej={3*fin_area} asej={3*fin_area} pdej={3*fin_edge} psej={3*fin_edge} $ 4 to 3 for equal edges

* WIRE LOAD
Cw_timer timer vss {cwire}
Cw_rst_mid rst_mid vss {cwire}
Cw_rst rst vss {cwire}
Cw_rst_b rst_b vss {cwire}
Cw_div_a div_a vss {cwire}
Cw_div_mnor_mid div_mnor_mid vss {cwire}
Cw_m_b m_b vss {cwire}
Cw_div_mkeep_p div_mkeep_p vss {cwire}
Cw_div_mkeep_n div_mkeep_n vss {cwire}
Cw_m m vss {cwire}
Cw_div_b div_b vss {cwire}
Cw_s_b s_b vss {cwire}
Cw_div_snand_mid div_snand_mid vss {cwire}
Cw_div_skeep_p div_skeep_p vss {cwire}
Cw_div_skeep_n div_skeep_n vss {cwire}
Cw_s s vss {cwire}
Cw_taken0 taken0 vss {cwire}
Cw_taken1 taken1 vss {cwire}
Cw_clkdel1 clkdel1 vss {cwire}
Cw_clkdel2 clkdel2 vss {cwire}
Cw_clkdel3 clkdel3 vss {cwire}
Cw_clk_reg clk_reg vss {cwire}
Cw_clk_reg_b clk_reg_b vss {cwire}
Cw_rddel1 rddel1 vss {cwire}
Cw_rddel2 rddel2 vss {cwire}
Cw_clk_rd clk_rd vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}

.ends rx_deser2

.subckt rx_deser2_flop d ck ckb q vdd vss params: out_fins=1
* Junction areas of one fin's source or drain: 6.5 nm fin by 34 nm between gates
.param fin_area=2.2e-16 fin_edge=81e-9

* MASTER
* Transparent while ck is high, so q takes d on the falling edge of ck. Data enters through a
* clocked inverter, because charge sharing through a pass gate could flip the slicer's weak keeper.
Nmaster_up master_p d vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum, gate load only on d
Nmaster_upclk mn ckb master_p vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nmaster_downclk mn ck master_n vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nmaster_down master_n d vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nmhold_up mp mn vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nmhold_down mp mn vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nmkeep_up mkeep_p mp vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nmkeep_upclk mn ck mkeep_p vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nmkeep_downclk mn ckb mkeep_n vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nmkeep_down mkeep_n mp vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper

* SLAVE
Nslave_up slave_p mp vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nslave_upclk sn ck slave_p vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nslave_downclk sn ckb slave_n vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nslave_down slave_n mp vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum
Nout_up q sn vdd vdd pmos_lvt l=20n nfin={out_fins} adej={(out_fins)*fin_area} asej={(out_fins)*fin_area} pdej={(out_fins)*fin_edge} psej={(out_fins)*fin_edge} $ 1 fin in take0 and take1, 2 in the register, whose outputs drive the read FIFO and wiring
Nout_down q sn vss vss nmos_lvt l=20n nfin={out_fins} adej={(out_fins)*fin_area} asej={(out_fins)*fin_area} pdej={(out_fins)*fin_edge} psej={(out_fins)*fin_edge} $ as Nout_up
Nskeep_up skeep_p q vdd vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nskeep_upclk sn ckb skeep_p vdd pmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nskeep_downclk sn ck skeep_n vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper
Nskeep_down skeep_n q vss vss nmos_lvt l=20n nfin=1 adej={1*fin_area} asej={1*fin_area} pdej={1*fin_edge} psej={1*fin_edge} $ minimum keeper

* WIRE LOAD
Cw_master_p master_p vss {cwire}
Cw_master_n master_n vss {cwire}
Cw_mkeep_p mkeep_p vss {cwire}
Cw_mkeep_n mkeep_n vss {cwire}
Cw_slave_p slave_p vss {cwire}
Cw_slave_n slave_n vss {cwire}
Cw_skeep_p skeep_p vss {cwire}
Cw_skeep_n skeep_n vss {cwire}
Cw_mn mn vss {cwire}
Cw_mp mp vss {cwire}
Cw_sn sn vss {cwire}

.ends rx_deser2_flop
