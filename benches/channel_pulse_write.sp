tolzq write pulse: a one-UI pulse from the driver's Thevenin source through channel3 to the DRAM input
.include header.spice
.include cells.spice
.include root/benches/channel.sp
.include root/benches/dram.sp

* The source impedance and edge stand for the driver (scripts/channel_parameters.py), the aggressor
* edge for the lane's aggressor sources. Each run drives one line and leaves the others quiet.
.param rsource=48 edge=10p aggressor_edge=30p ui=125p start=100p
.param victim=1 aggressor_a=0 aggressor_b=0
.csparam rsource=rsource
.csparam edge=edge
.csparam aggressor_edge=aggressor_edge

Vdq vdd_dq 0 {vdd}

* VICTIM SOURCE AND PAD
Vvictim victim_src 0 PWL(0 0 {start - edge/2} 0 {start + edge/2} {victim*vdd}
+ {start + ui - edge/2} {victim*vdd} {start + ui + edge/2} 0)
Rvictim victim_src dq {rsource}
Xpad dq vdd_dq 0 pad_esd

* AGGRESSOR SOURCES
Vagg_a agg_a_src 0 PWL(0 0 {start - aggressor_edge/2} 0 {start + aggressor_edge/2} {aggressor_a*vdd}
+ {start + ui - aggressor_edge/2} {aggressor_a*vdd} {start + ui + aggressor_edge/2} 0)
Vagg_b agg_b_src 0 PWL(0 0 {start - aggressor_edge/2} 0 {start + aggressor_edge/2} {aggressor_b*vdd}
+ {start + ui - aggressor_edge/2} {aggressor_b*vdd} {start + ui + aggressor_edge/2} 0)
Xagg_a agg_a_src agg_a_near aggressor_port
Xagg_b agg_b_src agg_b_near aggressor_port

* CHANNEL AND DRAM INPUTS
Xchannel agg_a_near dq agg_b_near agg_a_far dram_dq agg_b_far channel3
Xdram dram_dq dram_write_load
Xload_a agg_a_far dram_write_load
Xload_b agg_b_far dram_write_load

.options klu
.control
set wr_singlescale
set wr_vecnames

* SOURCE FROM THE COMMAND LINE
* ngspice -b -D rsource=49.9 -D edge=8e-12 -D aggressor_edge=40e-12 channel_pulse_write.sp
if $?rsource
  alterparam rsource = $rsource
end
if $?edge
  alterparam edge = $edge
end
if $?aggressor_edge
  alterparam aggressor_edge = $aggressor_edge
end
reset
echo "pulse_source_ohm = $&rsource"

tran 0.5p 2.7n 0 0.5p
linearize v(dq) v(dram_dq)
wrdata channel_pulse_victim.txt v(dq) v(dram_dq)

alterparam victim = 0
alterparam aggressor_a = 1
reset
tran 0.5p 2.7n 0 0.5p
linearize v(dram_dq)
wrdata channel_pulse_aggressor_a.txt v(dram_dq)

alterparam aggressor_a = 0
alterparam aggressor_b = 1
reset
tran 0.5p 2.7n 0 0.5p
linearize v(dram_dq)
wrdata channel_pulse_aggressor_b.txt v(dram_dq)
quit 0
.endc
.end
