.subckt rx_deser2 dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd vss

* RESET DELAY
* The gate shuts while the burst's last strobe edge can still be inside the delay line, so the
* divider is reset only when gate_late, the gate passed through four RC-loaded inverters, is low too
Nreset1_up reset1 gate vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the RC sets the delay
Nreset1_down reset1 gate vss vss nmos_lvt l=20n nfin=1 $ minimum
Rreset1 reset1 reset1_rc {25e3*rspread} $ with Creset1 about 160 ps a stage at tt, 650 ps in all
Creset1 reset1_rc vss {5e-15*cspread} $ large against the next gate, so the RC sets the stage delay
Nreset2_up reset2 reset1_rc vdd vdd pmos_lvt l=20n nfin=1 $ as Nreset1_up
Nreset2_down reset2 reset1_rc vss vss nmos_lvt l=20n nfin=1 $ as Nreset1_down
Rreset2 reset2 reset2_rc {25e3*rspread} $ as Rreset1
Creset2 reset2_rc vss {5e-15*cspread} $ as Creset1
Nreset3_up reset3 reset2_rc vdd vdd pmos_lvt l=20n nfin=1 $ as Nreset1_up
Nreset3_down reset3 reset2_rc vss vss nmos_lvt l=20n nfin=1 $ as Nreset1_down
Rreset3 reset3 reset3_rc {25e3*rspread} $ as Rreset1
Creset3 reset3_rc vss {5e-15*cspread} $ as Creset1
Nreset4_up reset4 reset3_rc vdd vdd pmos_lvt l=20n nfin=1 $ as Nreset1_up
Nreset4_down reset4 reset3_rc vss vss nmos_lvt l=20n nfin=1 $ as Nreset1_down
Rreset4 reset4 gate_late {25e3*rspread} $ as Rreset1
Creset4 gate_late vss {5e-15*cspread} $ as Creset1

* RESET
* rst = NOR(gate, gate_late), so it drops as soon as the gate opens
Nrst_up1 rst_mid gate vdd vdd pmos_lvt l=20n nfin=2 $ two in series, so twice the fins
Nrst_up2 rst gate_late rst_mid vdd pmos_lvt l=20n nfin=2 $ as Nrst_up1
Nrst_down1 rst gate vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrst_down2 rst gate_late vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrstb_up rst_b rst vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nrstb_down rst_b rst vss vss nmos_lvt l=20n nfin=1 $ minimum

* DIVIDER
* A toggle flop on the delayed strobe. The master output m falls on the first falling edge of a
* nibble and rises on the second, the slave output s rises on the first rising edge and falls on
* the second. Reset holds m high and s low, the state that every whole nibble ends in, so neither
* entering nor leaving reset makes an edge.
Ndiv_mpass_n s_b dqs_db div_a vss nmos_lvt l=20n nfin=1 $ minimum, one gate of strobe load
Ndiv_mpass_p s_b dqs_d div_a vdd pmos_lvt l=20n nfin=1 $ minimum
Ndiv_mnor_up1 div_mnor_mid rst vdd vdd pmos_lvt l=20n nfin=2 $ two in series, so twice the fins
Ndiv_mnor_up2 m_b div_a div_mnor_mid vdd pmos_lvt l=20n nfin=2 $ as Ndiv_mnor_up1
Ndiv_mnor_down1 m_b div_a vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndiv_mnor_down2 m_b rst vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndiv_mkeep_up div_mkeep_p m_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_mkeep_upclk div_a dqs_db div_mkeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_mkeep_downclk div_a dqs_d div_mkeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_mkeep_down div_mkeep_n m_b vss vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_m_up m m_b vdd vdd pmos_lvt l=20n nfin=2 $ drives take0, the slave and the register clock chain
Ndiv_m_down m m_b vss vss nmos_lvt l=20n nfin=2 $ as Ndiv_m_up

Ndiv_spass_n m dqs_d div_b vss nmos_lvt l=20n nfin=1 $ minimum, one gate of strobe load
Ndiv_spass_p m dqs_db div_b vdd pmos_lvt l=20n nfin=1 $ minimum
Ndiv_snand_up1 s_b div_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ndiv_snand_up2 s_b rst_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ndiv_snand_down1 s_b div_b div_snand_mid vss nmos_lvt l=20n nfin=2 $ two in series, so twice the fins
Ndiv_snand_down2 div_snand_mid rst_b vss vss nmos_lvt l=20n nfin=2 $ as Ndiv_snand_down1
Ndiv_skeep_up div_skeep_p s_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_skeep_upclk div_b dqs_d div_skeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_skeep_downclk div_b dqs_db div_skeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_skeep_down div_skeep_n s_b vss vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ndiv_s_up s s_b vdd vdd pmos_lvt l=20n nfin=2 $ drives take1 and the master
Ndiv_s_down s s_b vss vss nmos_lvt l=20n nfin=2 $ as Ndiv_s_up

* FIRST HALF OF THE NIBBLE
* take0 keeps the even bit of the first falling edge (m falls), take1 the odd bit of the second
* rising edge (s falls), until the register takes them
Xtake0 q_even m m_b taken0 vdd vss rx_deser2_flop
Xtake1 q_odd s s_b taken1 vdd vss rx_deser2_flop

* REGISTER CLOCK
* A copy of m's rising edge, delayed past the odd slicer's clock-to-q at ss, so that r3 is the new
* odd bit. The same edge closes the nibble at the end of a burst, when no strobe edge follows.
Nclkdel1_up clkdel1 m vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the load sets the delay
Nclkdel1_down clkdel1 m vss vss nmos_lvt l=20n nfin=1 $ minimum
Cclkdel1 clkdel1 vss {0.5e-15*cspread} $ sets clk_reg 65 ps after the strobe edge at tt, 95 ps at ss
Nclkdel2_up clkdel2 clkdel1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nclkdel1_up
Nclkdel2_down clkdel2 clkdel1 vss vss nmos_lvt l=20n nfin=1 $ as Nclkdel1_down
Cclkdel2 clkdel2 vss {0.5e-15*cspread} $ as Cclkdel1
Nclkdel3_up clkdel3 clkdel2 vdd vdd pmos_lvt l=20n nfin=1 $ as Nclkdel1_up
Nclkdel3_down clkdel3 clkdel2 vss vss nmos_lvt l=20n nfin=1 $ as Nclkdel1_down
Cclkdel3 clkdel3 vss {0.5e-15*cspread} $ as Cclkdel1
Nclkreg_up clk_reg clkdel3 vdd vdd pmos_lvt l=20n nfin=3 $ four register flops and clk_reg_b
Nclkreg_down clk_reg clkdel3 vss vss nmos_lvt l=20n nfin=2 $ 3 to 2 for equal edges
Nclkregb_up clk_reg_b clk_reg vdd vdd pmos_lvt l=20n nfin=3 $ four register flops and the clk_rd chain
Nclkregb_down clk_reg_b clk_reg vss vss nmos_lvt l=20n nfin=2 $ as Nclkreg_down

* NIBBLE REGISTER
* r0 and r1 come from take0 and take1, r2 and r3 straight from the slicers
Xreg0 taken0 clk_reg_b clk_reg r0 vdd vss rx_deser2_flop out_fins=2
Xreg1 taken1 clk_reg_b clk_reg r1 vdd vss rx_deser2_flop out_fins=2
Xreg2 q_even clk_reg_b clk_reg r2 vdd vss rx_deser2_flop out_fins=2
Xreg3 q_odd clk_reg_b clk_reg r3 vdd vss rx_deser2_flop out_fins=2

* READ CLOCK
* clk_rd rises after r0 to r3 have settled and well before they next change
Nrddel1_up rddel1 clk_reg_b vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the load sets the delay
Nrddel1_down rddel1 clk_reg_b vss vss nmos_lvt l=20n nfin=1 $ minimum
Crddel1 rddel1 vss {2e-15*cspread} $ puts clk_rd about 60 ps after r0 to r3 at tt
Nrddel2_up rddel2 rddel1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nrddel1_up
Nrddel2_down rddel2 rddel1 vss vss nmos_lvt l=20n nfin=1 $ as Nrddel1_down
Crddel2 rddel2 vss {2e-15*cspread} $ as Crddel1
Nclkrd_up clk_rd rddel2 vdd vdd pmos_lvt l=20n nfin=4 $ drives the read FIFO's clock
Nclkrd_down clk_rd rddel2 vss vss nmos_lvt l=20n nfin=3 $ 4 to 3 for equal edges

* WIRE LOAD
Cw_reset1 reset1 vss {cwire}
Cw_reset1_rc reset1_rc vss {cwire}
Cw_reset2 reset2 vss {cwire}
Cw_reset2_rc reset2_rc vss {cwire}
Cw_reset3 reset3 vss {cwire}
Cw_reset3_rc reset3_rc vss {cwire}
Cw_reset4 reset4 vss {cwire}
Cw_gate_late gate_late vss {cwire}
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

* MASTER
* Transparent while ck is high, so q takes d on the falling edge of ck. Data enters through a
* clocked inverter, because charge sharing through a pass gate could flip the slicer's weak keeper.
Nmaster_up master_p d vdd vdd pmos_lvt l=20n nfin=1 $ minimum, gate load only on d
Nmaster_upclk mn ckb master_p vdd pmos_lvt l=20n nfin=1 $ minimum
Nmaster_downclk mn ck master_n vss nmos_lvt l=20n nfin=1 $ minimum
Nmaster_down master_n d vss vss nmos_lvt l=20n nfin=1 $ minimum
Nmhold_up mp mn vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nmhold_down mp mn vss vss nmos_lvt l=20n nfin=1 $ minimum
Nmkeep_up mkeep_p mp vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nmkeep_upclk mn ck mkeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nmkeep_downclk mn ckb mkeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nmkeep_down mkeep_n mp vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

* SLAVE
Nslave_up slave_p mp vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nslave_upclk sn ck slave_p vdd pmos_lvt l=20n nfin=1 $ minimum
Nslave_downclk sn ckb slave_n vss nmos_lvt l=20n nfin=1 $ minimum
Nslave_down slave_n mp vss vss nmos_lvt l=20n nfin=1 $ minimum
Nout_up q sn vdd vdd pmos_lvt l=20n nfin={out_fins} $ 1 fin in take0 and take1, 2 in the register, whose outputs drive the read FIFO and wiring
Nout_down q sn vss vss nmos_lvt l=20n nfin={out_fins} $ as Nout_up
Nskeep_up skeep_p q vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nskeep_upclk sn ckb skeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nskeep_downclk sn ck skeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nskeep_down skeep_n q vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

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
