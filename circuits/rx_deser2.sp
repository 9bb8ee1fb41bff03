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
* The flops take their data through clocked inverters, because charge sharing through a pass gate
* could flip the slicer's weak output keeper
Ntake0_master_up take0_master_p q_even vdd vdd pmos_lvt l=20n nfin=1 $ minimum, gate load only on q_even
Ntake0_master_upclk take0_mn m_b take0_master_p vdd pmos_lvt l=20n nfin=1 $ minimum
Ntake0_master_downclk take0_mn m take0_master_n vss nmos_lvt l=20n nfin=1 $ minimum
Ntake0_master_down take0_master_n q_even vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntake0_mhold_up take0_mp take0_mn vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ntake0_mhold_down take0_mp take0_mn vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntake0_mkeep_up take0_mkeep_p take0_mp vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_mkeep_upclk take0_mn m take0_mkeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_mkeep_downclk take0_mn m_b take0_mkeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_mkeep_down take0_mkeep_n take0_mp vss vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_slave_up take0_slave_p take0_mp vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ntake0_slave_upclk take0_sn m take0_slave_p vdd pmos_lvt l=20n nfin=1 $ minimum
Ntake0_slave_downclk take0_sn m_b take0_slave_n vss nmos_lvt l=20n nfin=1 $ minimum
Ntake0_slave_down take0_slave_n take0_mp vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntake0_out_up taken0 take0_sn vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ntake0_out_down taken0 take0_sn vss vss nmos_lvt l=20n nfin=1 $ minimum
Ntake0_skeep_up take0_skeep_p taken0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_skeep_upclk take0_sn m_b take0_skeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_skeep_downclk take0_sn m take0_skeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Ntake0_skeep_down take0_skeep_n taken0 vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

Ntake1_master_up take1_master_p q_odd vdd vdd pmos_lvt l=20n nfin=1 $ as Ntake0_master_up
Ntake1_master_upclk take1_mn s_b take1_master_p vdd pmos_lvt l=20n nfin=1 $ as Ntake0_master_up
Ntake1_master_downclk take1_mn s take1_master_n vss nmos_lvt l=20n nfin=1 $ as Ntake0_master_up
Ntake1_master_down take1_master_n q_odd vss vss nmos_lvt l=20n nfin=1 $ as Ntake0_master_up
Ntake1_mhold_up take1_mp take1_mn vdd vdd pmos_lvt l=20n nfin=1 $ as Ntake0_mhold_up
Ntake1_mhold_down take1_mp take1_mn vss vss nmos_lvt l=20n nfin=1 $ as Ntake0_mhold_down
Ntake1_mkeep_up take1_mkeep_p take1_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Ntake0_mkeep_up
Ntake1_mkeep_upclk take1_mn s take1_mkeep_p vdd pmos_lvt l=20n nfin=1 $ as Ntake0_mkeep_up
Ntake1_mkeep_downclk take1_mn s_b take1_mkeep_n vss nmos_lvt l=20n nfin=1 $ as Ntake0_mkeep_up
Ntake1_mkeep_down take1_mkeep_n take1_mp vss vss nmos_lvt l=20n nfin=1 $ as Ntake0_mkeep_up
Ntake1_slave_up take1_slave_p take1_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Ntake0_slave_up
Ntake1_slave_upclk take1_sn s take1_slave_p vdd pmos_lvt l=20n nfin=1 $ as Ntake0_slave_up
Ntake1_slave_downclk take1_sn s_b take1_slave_n vss nmos_lvt l=20n nfin=1 $ as Ntake0_slave_up
Ntake1_slave_down take1_slave_n take1_mp vss vss nmos_lvt l=20n nfin=1 $ as Ntake0_slave_up
Ntake1_out_up taken1 take1_sn vdd vdd pmos_lvt l=20n nfin=1 $ as Ntake0_out_up
Ntake1_out_down taken1 take1_sn vss vss nmos_lvt l=20n nfin=1 $ as Ntake0_out_down
Ntake1_skeep_up take1_skeep_p taken1 vdd vdd pmos_lvt l=20n nfin=1 $ as Ntake0_skeep_up
Ntake1_skeep_upclk take1_sn s_b take1_skeep_p vdd pmos_lvt l=20n nfin=1 $ as Ntake0_skeep_up
Ntake1_skeep_downclk take1_sn s take1_skeep_n vss nmos_lvt l=20n nfin=1 $ as Ntake0_skeep_up
Ntake1_skeep_down take1_skeep_n taken1 vss vss nmos_lvt l=20n nfin=1 $ as Ntake0_skeep_up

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
Nreg0_master_up reg0_master_p taken0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nreg0_master_upclk reg0_mn clk_reg reg0_master_p vdd pmos_lvt l=20n nfin=1 $ minimum
Nreg0_master_downclk reg0_mn clk_reg_b reg0_master_n vss nmos_lvt l=20n nfin=1 $ minimum
Nreg0_master_down reg0_master_n taken0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nreg0_mhold_up reg0_mp reg0_mn vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nreg0_mhold_down reg0_mp reg0_mn vss vss nmos_lvt l=20n nfin=1 $ minimum
Nreg0_mkeep_up reg0_mkeep_p reg0_mp vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_mkeep_upclk reg0_mn clk_reg_b reg0_mkeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_mkeep_downclk reg0_mn clk_reg reg0_mkeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_mkeep_down reg0_mkeep_n reg0_mp vss vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_slave_up reg0_slave_p reg0_mp vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nreg0_slave_upclk reg0_sn clk_reg_b reg0_slave_p vdd pmos_lvt l=20n nfin=1 $ minimum
Nreg0_slave_downclk reg0_sn clk_reg reg0_slave_n vss nmos_lvt l=20n nfin=1 $ minimum
Nreg0_slave_down reg0_slave_n reg0_mp vss vss nmos_lvt l=20n nfin=1 $ minimum
Nreg0_out_up r0 reg0_sn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins drive the read FIFO and wiring
Nreg0_out_down r0 reg0_sn vss vss nmos_lvt l=20n nfin=2 $ 2 fins drive the read FIFO and wiring
Nreg0_skeep_up reg0_skeep_p r0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_skeep_upclk reg0_sn clk_reg reg0_skeep_p vdd pmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_skeep_downclk reg0_sn clk_reg_b reg0_skeep_n vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nreg0_skeep_down reg0_skeep_n r0 vss vss nmos_lvt l=20n nfin=1 $ minimum keeper

Nreg1_master_up reg1_master_p taken1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg1_master_upclk reg1_mn clk_reg reg1_master_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg1_master_downclk reg1_mn clk_reg_b reg1_master_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg1_master_down reg1_master_n taken1 vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg1_mhold_up reg1_mp reg1_mn vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mhold_up
Nreg1_mhold_down reg1_mp reg1_mn vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_mhold_down
Nreg1_mkeep_up reg1_mkeep_p reg1_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg1_mkeep_upclk reg1_mn clk_reg_b reg1_mkeep_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg1_mkeep_downclk reg1_mn clk_reg reg1_mkeep_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg1_mkeep_down reg1_mkeep_n reg1_mp vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg1_slave_up reg1_slave_p reg1_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg1_slave_upclk reg1_sn clk_reg_b reg1_slave_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg1_slave_downclk reg1_sn clk_reg reg1_slave_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg1_slave_down reg1_slave_n reg1_mp vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg1_out_up r1 reg1_sn vdd vdd pmos_lvt l=20n nfin=2 $ as Nreg0_out_up
Nreg1_out_down r1 reg1_sn vss vss nmos_lvt l=20n nfin=2 $ as Nreg0_out_down
Nreg1_skeep_up reg1_skeep_p r1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg1_skeep_upclk reg1_sn clk_reg reg1_skeep_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg1_skeep_downclk reg1_sn clk_reg_b reg1_skeep_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg1_skeep_down reg1_skeep_n r1 vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up

Nreg2_master_up reg2_master_p q_even vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg2_master_upclk reg2_mn clk_reg reg2_master_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg2_master_downclk reg2_mn clk_reg_b reg2_master_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg2_master_down reg2_master_n q_even vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg2_mhold_up reg2_mp reg2_mn vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mhold_up
Nreg2_mhold_down reg2_mp reg2_mn vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_mhold_down
Nreg2_mkeep_up reg2_mkeep_p reg2_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg2_mkeep_upclk reg2_mn clk_reg_b reg2_mkeep_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg2_mkeep_downclk reg2_mn clk_reg reg2_mkeep_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg2_mkeep_down reg2_mkeep_n reg2_mp vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg2_slave_up reg2_slave_p reg2_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg2_slave_upclk reg2_sn clk_reg_b reg2_slave_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg2_slave_downclk reg2_sn clk_reg reg2_slave_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg2_slave_down reg2_slave_n reg2_mp vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg2_out_up r2 reg2_sn vdd vdd pmos_lvt l=20n nfin=2 $ as Nreg0_out_up
Nreg2_out_down r2 reg2_sn vss vss nmos_lvt l=20n nfin=2 $ as Nreg0_out_down
Nreg2_skeep_up reg2_skeep_p r2 vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg2_skeep_upclk reg2_sn clk_reg reg2_skeep_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg2_skeep_downclk reg2_sn clk_reg_b reg2_skeep_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg2_skeep_down reg2_skeep_n r2 vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up

Nreg3_master_up reg3_master_p q_odd vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg3_master_upclk reg3_mn clk_reg reg3_master_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg3_master_downclk reg3_mn clk_reg_b reg3_master_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg3_master_down reg3_master_n q_odd vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_master_up
Nreg3_mhold_up reg3_mp reg3_mn vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mhold_up
Nreg3_mhold_down reg3_mp reg3_mn vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_mhold_down
Nreg3_mkeep_up reg3_mkeep_p reg3_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg3_mkeep_upclk reg3_mn clk_reg_b reg3_mkeep_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg3_mkeep_downclk reg3_mn clk_reg reg3_mkeep_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg3_mkeep_down reg3_mkeep_n reg3_mp vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_mkeep_up
Nreg3_slave_up reg3_slave_p reg3_mp vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg3_slave_upclk reg3_sn clk_reg_b reg3_slave_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg3_slave_downclk reg3_sn clk_reg reg3_slave_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg3_slave_down reg3_slave_n reg3_mp vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_slave_up
Nreg3_out_up r3 reg3_sn vdd vdd pmos_lvt l=20n nfin=2 $ as Nreg0_out_up
Nreg3_out_down r3 reg3_sn vss vss nmos_lvt l=20n nfin=2 $ as Nreg0_out_down
Nreg3_skeep_up reg3_skeep_p r3 vdd vdd pmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg3_skeep_upclk reg3_sn clk_reg reg3_skeep_p vdd pmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg3_skeep_downclk reg3_sn clk_reg_b reg3_skeep_n vss nmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up
Nreg3_skeep_down reg3_skeep_n r3 vss vss nmos_lvt l=20n nfin=1 $ as Nreg0_skeep_up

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
Cw_take0_master_p take0_master_p vss {cwire}
Cw_take0_master_n take0_master_n vss {cwire}
Cw_take0_mkeep_p take0_mkeep_p vss {cwire}
Cw_take0_mkeep_n take0_mkeep_n vss {cwire}
Cw_take0_slave_p take0_slave_p vss {cwire}
Cw_take0_slave_n take0_slave_n vss {cwire}
Cw_take0_skeep_p take0_skeep_p vss {cwire}
Cw_take0_skeep_n take0_skeep_n vss {cwire}
Cw_take0_mn take0_mn vss {cwire}
Cw_take0_mp take0_mp vss {cwire}
Cw_take0_sn take0_sn vss {cwire}
Cw_take1_master_p take1_master_p vss {cwire}
Cw_take1_master_n take1_master_n vss {cwire}
Cw_take1_mkeep_p take1_mkeep_p vss {cwire}
Cw_take1_mkeep_n take1_mkeep_n vss {cwire}
Cw_take1_slave_p take1_slave_p vss {cwire}
Cw_take1_slave_n take1_slave_n vss {cwire}
Cw_take1_skeep_p take1_skeep_p vss {cwire}
Cw_take1_skeep_n take1_skeep_n vss {cwire}
Cw_take1_mn take1_mn vss {cwire}
Cw_take1_mp take1_mp vss {cwire}
Cw_take1_sn take1_sn vss {cwire}
Cw_taken0 taken0 vss {cwire}
Cw_taken1 taken1 vss {cwire}
Cw_clkdel1 clkdel1 vss {cwire}
Cw_clkdel2 clkdel2 vss {cwire}
Cw_clkdel3 clkdel3 vss {cwire}
Cw_clk_reg clk_reg vss {cwire}
Cw_clk_reg_b clk_reg_b vss {cwire}
Cw_reg0_master_p reg0_master_p vss {cwire}
Cw_reg0_master_n reg0_master_n vss {cwire}
Cw_reg0_mkeep_p reg0_mkeep_p vss {cwire}
Cw_reg0_mkeep_n reg0_mkeep_n vss {cwire}
Cw_reg0_slave_p reg0_slave_p vss {cwire}
Cw_reg0_slave_n reg0_slave_n vss {cwire}
Cw_reg0_skeep_p reg0_skeep_p vss {cwire}
Cw_reg0_skeep_n reg0_skeep_n vss {cwire}
Cw_reg0_mn reg0_mn vss {cwire}
Cw_reg0_mp reg0_mp vss {cwire}
Cw_reg0_sn reg0_sn vss {cwire}
Cw_reg1_master_p reg1_master_p vss {cwire}
Cw_reg1_master_n reg1_master_n vss {cwire}
Cw_reg1_mkeep_p reg1_mkeep_p vss {cwire}
Cw_reg1_mkeep_n reg1_mkeep_n vss {cwire}
Cw_reg1_slave_p reg1_slave_p vss {cwire}
Cw_reg1_slave_n reg1_slave_n vss {cwire}
Cw_reg1_skeep_p reg1_skeep_p vss {cwire}
Cw_reg1_skeep_n reg1_skeep_n vss {cwire}
Cw_reg1_mn reg1_mn vss {cwire}
Cw_reg1_mp reg1_mp vss {cwire}
Cw_reg1_sn reg1_sn vss {cwire}
Cw_reg2_master_p reg2_master_p vss {cwire}
Cw_reg2_master_n reg2_master_n vss {cwire}
Cw_reg2_mkeep_p reg2_mkeep_p vss {cwire}
Cw_reg2_mkeep_n reg2_mkeep_n vss {cwire}
Cw_reg2_slave_p reg2_slave_p vss {cwire}
Cw_reg2_slave_n reg2_slave_n vss {cwire}
Cw_reg2_skeep_p reg2_skeep_p vss {cwire}
Cw_reg2_skeep_n reg2_skeep_n vss {cwire}
Cw_reg2_mn reg2_mn vss {cwire}
Cw_reg2_mp reg2_mp vss {cwire}
Cw_reg2_sn reg2_sn vss {cwire}
Cw_reg3_master_p reg3_master_p vss {cwire}
Cw_reg3_master_n reg3_master_n vss {cwire}
Cw_reg3_mkeep_p reg3_mkeep_p vss {cwire}
Cw_reg3_mkeep_n reg3_mkeep_n vss {cwire}
Cw_reg3_slave_p reg3_slave_p vss {cwire}
Cw_reg3_slave_n reg3_slave_n vss {cwire}
Cw_reg3_skeep_p reg3_skeep_p vss {cwire}
Cw_reg3_skeep_n reg3_skeep_n vss {cwire}
Cw_reg3_mn reg3_mn vss {cwire}
Cw_reg3_mp reg3_mp vss {cwire}
Cw_reg3_sn reg3_sn vss {cwire}
Cw_rddel1 rddel1 vss {cwire}
Cw_rddel2 rddel2 vss {cwire}
Cw_clk_rd clk_rd vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}

.ends rx_deser2
