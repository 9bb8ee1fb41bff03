tolzq read pulse: a one-UI pulse from the DRAM's 40 ohm source through channel3 and channel1 to the parked pads
.include header.spice
.include cells.spice
.include root/circuits/tx_driver.sp
.include root/benches/channel.sp
.include root/benches/dram.sp

.param edge=30p ui=125p start=100p

Vrx vdd_rx 0 {vdd}
Vdram_en dram_en 0 {vdd}

* DRAM SOURCES
* The DQ and DQS lines are driven together, each by its own pulse, as they are independent here.
Vdq_src dq_src 0 PWL(0 0 {start - edge/2} 0 {start + edge/2} {vdd} {start + ui - edge/2} {vdd} {start + ui + edge/2} 0)
Vdqs_src dqs_src 0 PWL(0 0 {start - edge/2} 0 {start + edge/2} {vdd} {start + ui - edge/2} {vdd} {start + ui + edge/2} 0)
Xdram_dq dq_src dram_en dram_dq dram_port
Xdram_dqs dqs_src dram_en dram_dqs dram_port
Xdram_a 0 dram_en dram_a dram_port
Xdram_b 0 dram_en dram_b dram_port

* CHANNELS
Xchannel dram_a dram_dq dram_b pad_a dq pad_b channel3
Xstrobe_channel dram_dqs dqs channel1
Xpad_a pad_a vdd_rx 0 pad_esd
Xpad_b pad_b vdd_rx 0 pad_esd

* PARKED DRIVERS
* Register levels as the read lane sets them: five legs enabled, trim codes 0, enables low
Von on_level 0 {vdd}
Ron on_level on 1k
Roff off 0 1k
Xpad_dq dq vdd_rx 0 pad_esd
Xpredriver_dq 0 off off gpu_dq gpd_dq vdd_rx 0 tx_predriver
Xdriver_dq gpu_dq gpd_dq gpu_dq gpd_dq on on on on on off off off off off off off off off on on on on
+ on on on on off off off off dq vdd_rx 0 tx_driver
Xpad_dqs dqs vdd_rx 0 pad_esd
Xpredriver_dqs 0 off off gpu_dqs gpd_dqs vdd_rx 0 tx_predriver
Xdriver_dqs gpu_dqs gpd_dqs gpu_dqs gpd_dqs on on on on on off off off off off off off off off on on on on
+ on on on on off off off off dqs vdd_rx 0 tx_driver

.options klu minbreak=1e-15
.tran 1p 2.7n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
linearize v(dq) v(dqs) v(dq_src)
wrdata channel_pulse_read.txt v(dq) v(dqs) v(dq_src)
.endc
.end
