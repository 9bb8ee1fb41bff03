tolzq read strobe burst: preamble, 16 DQS cycles and postamble through the channel, with the gate
.include header.spice
.include cells.spice
.include root/benches/channel.sp
.include root/benches/dram.sp

.param code=127
.param first_edge=1n ui=125p

* SUPPLY
Vsupply vdd 0 {vdd}

* DRAM AND CHANNEL
* Driven low from 0.5 ns, so the preamble is four bits long. DQS toggles for 32 bits, stays low for
* the postamble and is released two bits after its last falling edge, after which the line rings.
Vdqs_source dqs_source 0 PWL(0 0
+ {first_edge+0*ui-15p} 0 {first_edge+0*ui+15p} {vdd} {first_edge+1*ui-15p} {vdd} {first_edge+1*ui+15p} 0
+ {first_edge+2*ui-15p} 0 {first_edge+2*ui+15p} {vdd} {first_edge+3*ui-15p} {vdd} {first_edge+3*ui+15p} 0
+ {first_edge+4*ui-15p} 0 {first_edge+4*ui+15p} {vdd} {first_edge+5*ui-15p} {vdd} {first_edge+5*ui+15p} 0
+ {first_edge+6*ui-15p} 0 {first_edge+6*ui+15p} {vdd} {first_edge+7*ui-15p} {vdd} {first_edge+7*ui+15p} 0
+ {first_edge+8*ui-15p} 0 {first_edge+8*ui+15p} {vdd} {first_edge+9*ui-15p} {vdd} {first_edge+9*ui+15p} 0
+ {first_edge+10*ui-15p} 0 {first_edge+10*ui+15p} {vdd} {first_edge+11*ui-15p} {vdd} {first_edge+11*ui+15p} 0
+ {first_edge+12*ui-15p} 0 {first_edge+12*ui+15p} {vdd} {first_edge+13*ui-15p} {vdd} {first_edge+13*ui+15p} 0
+ {first_edge+14*ui-15p} 0 {first_edge+14*ui+15p} {vdd} {first_edge+15*ui-15p} {vdd} {first_edge+15*ui+15p} 0
+ {first_edge+16*ui-15p} 0 {first_edge+16*ui+15p} {vdd} {first_edge+17*ui-15p} {vdd} {first_edge+17*ui+15p} 0
+ {first_edge+18*ui-15p} 0 {first_edge+18*ui+15p} {vdd} {first_edge+19*ui-15p} {vdd} {first_edge+19*ui+15p} 0
+ {first_edge+20*ui-15p} 0 {first_edge+20*ui+15p} {vdd} {first_edge+21*ui-15p} {vdd} {first_edge+21*ui+15p} 0
+ {first_edge+22*ui-15p} 0 {first_edge+22*ui+15p} {vdd} {first_edge+23*ui-15p} {vdd} {first_edge+23*ui+15p} 0
+ {first_edge+24*ui-15p} 0 {first_edge+24*ui+15p} {vdd} {first_edge+25*ui-15p} {vdd} {first_edge+25*ui+15p} 0
+ {first_edge+26*ui-15p} 0 {first_edge+26*ui+15p} {vdd} {first_edge+27*ui-15p} {vdd} {first_edge+27*ui+15p} 0
+ {first_edge+28*ui-15p} 0 {first_edge+28*ui+15p} {vdd} {first_edge+29*ui-15p} {vdd} {first_edge+29*ui+15p} 0
+ {first_edge+30*ui-15p} 0 {first_edge+30*ui+15p} {vdd} {first_edge+31*ui-15p} {vdd} {first_edge+31*ui+15p} 0)
Vdram_enable dram_enable 0 PWL(0 0 {first_edge-4*ui-15p} 0 {first_edge-4*ui+15p} {vdd}
+ {first_edge+33*ui-15p} {vdd} {first_edge+33*ui+15p} 0)
Xdram dqs_source dram_enable dram_dqs dram_port
Xchannel dram_dqs pad channel1
Xpad pad vdd 0 pad_esd

* GATE
* Opens two bits before the first edge reaches the pad and shuts 70 ps after the last falling edge
* reaches it, both while the pad is low. The channel delay is 170 ps.
Vgate_level gate_level 0 PWL(0 0 {first_edge+170p-2*ui-7.5p} 0 {first_edge+170p-2*ui+7.5p} {vdd}
+ {first_edge+31*ui+240p-7.5p} {vdd} {first_edge+31*ui+240p+7.5p} 0)
Rgate gate_level gate 1k

* DELAY CODE
Vrate_level rate_level 0 0
Rrate rate_level rate_half 1k
Vc0_level c0_level 0 {vdd*(floor(code/1)-2*floor(code/2))}
Rc0 c0_level c0 1k
Vc1_level c1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rc1 c1_level c1 1k
Vc2_level c2_level 0 {vdd*(floor(code/4)-2*floor(code/8))}
Rc2 c2_level c2 1k
Vc3_level c3_level 0 {vdd*(floor(code/8)-2*floor(code/16))}
Rc3 c3_level c3 1k
Vc4_level c4_level 0 {vdd*(floor(code/16)-2*floor(code/32))}
Rc4 c4_level c4 1k
Vc5_level c5_level 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rc5 c5_level c5 1k
Vc6_level c6_level 0 {vdd*floor(code/64)}
Rc6 c6_level c6 1k

* STROBE PATH
Xbuffer pad gate dqs_int vdd 0 rx_dqs_buffer
Xdelay dqs_int c0 c1 c2 c3 c4 c5 c6 rate_half dqs_d dqs_db vdd 0 rx_delay_line

* NEXT STAGES
* As in delay_sweep.sp, one inverter with 1 fF on each strobe for the slicer clock and deserialiser
Xnext_even dqs_d vdd 0 next_stage
Xnext_odd dqs_db vdd 0 next_stage
.subckt next_stage clock vdd vss
Nup inner clock vdd vdd pmos_lvt l=20n nfin=4
Ndown inner clock vss vss nmos_lvt l=20n nfin=4
Cclock clock vss 1f
Cinner inner vss 0.15f
.ends next_stage

.control
let half = @vsupply[dc] / 2
tran 1p 8n

* Strobe edges in the burst: the first and the sixteenth of each kind, none after
meas tran first_pad trig at=0 targ v(pad) val=$&half rise=1
meas tran first_out trig at=0 targ v(dqs_d) val=$&half rise=1
meas tran last_pad trig at=0 targ v(pad) val=$&half fall=16
meas tran last_out trig at=0 targ v(dqs_d) val=$&half fall=16
meas tran rise_16 trig v(pad) val=$&half rise=16 targ v(dqs_d) val=$&half rise=16
let first_delay_ps = (first_out - first_pad) * 1e12
let last_fall_delay_ps = (last_out - last_pad) * 1e12
let sixteenth_delay_ps = rise_16 * 1e12
echo "first_delay_ps = $&first_delay_ps"
echo "last_fall_delay_ps = $&last_fall_delay_ps"
echo "sixteenth_delay_ps = $&sixteenth_delay_ps"

* High time through the buffer and the whole path on the eighth cycle, against the pad's
meas tran pad_high trig v(pad) val=$&half rise=8 targ v(pad) val=$&half fall=8
meas tran buffer_high trig v(dqs_int) val=$&half rise=8 targ v(dqs_int) val=$&half fall=8
meas tran out_high trig v(dqs_d) val=$&half rise=8 targ v(dqs_d) val=$&half fall=8
meas tran buffer_delay trig v(pad) val=$&half rise=8 targ v(dqs_int) val=$&half rise=8
let buffer_duty_shift_ps = (buffer_high - pad_high) * 1e12
let path_duty_shift_ps = (out_high - pad_high) * 1e12
let buffer_delay_ps = buffer_delay * 1e12
echo "buffer_delay_ps = $&buffer_delay_ps"
echo "buffer_duty_shift_ps = $&buffer_duty_shift_ps"
echo "path_duty_shift_ps = $&path_duty_shift_ps"

* Strobe outputs while the gate is shut or the pad is static
let quiet_end = first_out - 20p
let after_start = last_out + 20p
meas tran out_before max v(dqs_d) from=0 to=$&quiet_end
meas tran outb_before min v(dqs_db) from=0 to=$&quiet_end
meas tran out_after max v(dqs_d) from=$&after_start to=8n
meas tran outb_after min v(dqs_db) from=$&after_start to=8n
let out_before_max_mv = out_before * 1e3
let outb_before_min_mv = outb_before * 1e3
let out_after_max_mv = out_after * 1e3
let outb_after_min_mv = outb_after * 1e3
echo "out_before_max_mv = $&out_before_max_mv"
echo "outb_before_min_mv = $&outb_before_min_mv"
echo "out_after_max_mv = $&out_after_max_mv"
echo "outb_after_min_mv = $&outb_after_min_mv"

* The undriven line after the release, which the shut gate hides
meas tran ring_max max v(pad) from=5.5n to=8n
meas tran ring_min min v(pad) from=5.5n to=8n
let pad_ring_max_mv = ring_max * 1e3
let pad_ring_min_mv = ring_min * 1e3
echo "pad_ring_max_mv = $&pad_ring_max_mv"
echo "pad_ring_min_mv = $&pad_ring_min_mv"
.endc
.end
