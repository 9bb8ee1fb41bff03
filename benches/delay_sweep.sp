tolzq read strobe delay sweep: DRAM strobe through the channel to the slicer clocks, one code a slot
.include header.spice
.include standins.spice
.include cells.spice
.include root/circuits/tx_driver.sp
.include root/benches/channel.sp
.include root/benches/dram.sp

* SWEEP
* The caller appends first_code, last_code and rate_half. Each code has a slot of its own in one
* run, because the channel takes far longer to reach its operating point than a code takes to run.
.param sweep_start=0.5n
.param ui={125p*(1+rate_half)}
.param slot={1.2n*(1+rate_half)}
.param tstop={sweep_start+(last_code-first_code+1)*slot}
.param lead=300p
.csparam first_control={first_code}
.csparam last_control={last_code}
.csparam start_control={sweep_start}
.csparam slot_control={slot}
.csparam tstop_control={tstop}
.csparam vdd_control={vdd}

* SUPPLIES
* The run starts from 0 V with the supply ramping up, as the read does, and the first slot
* waits for every node to settle
Vrx vdd_rx 0 pwl(0 0 100p {vdd})

* DRAM STROBE
* One strobe cycle a slot after a static-low preamble, from 40 ohm with 30 ps edges
Vdqs_src dqs_src 0 pulse(0 {vdd} {sweep_start+lead} 30p 30p {ui-30p} {slot})
Vdram_en dram_en 0 pwl(0 0 100p {vdd})
Xdram_dqs dqs_src dram_en dram_dqs dram_port
Xstrobe_channel dram_dqs dqs channel1

* DQS PIN, WRITE DRIVER PARKED
Xpad_dqs dqs vdd_rx 0 pad_esd
Xpredriver_dqs 0 off off gpu_dqs gpd_dqs vdd_rx 0 tx_predriver
Xdriver_dqs gpu_dqs gpd_dqs gpu_dqs gpd_dqs on on on on on on on on on off off off off off off off off off
+ off off off off off off off off dqs vdd_rx 0 tx_driver
Von_level on_level 0 pwl(0 0 100p {vdd})
Ron on_level on 1k
Voff_level off_level 0 0
Roff off_level off 1k

* CODE
* Bit k of the code toggles every 2^k slots, first when the code reaches the next multiple of 2^k.
* The register levels settle through 1 kohm well before the slot's strobe edge.
.param b0={first_code-2*floor(first_code/2)}
.param b1={floor(first_code/2)-2*floor(first_code/4)}
.param b2={floor(first_code/4)-2*floor(first_code/8)}
.param b3={floor(first_code/8)-2*floor(first_code/16)}
.param b4={floor(first_code/16)-2*floor(first_code/32)}
.param b5={floor(first_code/32)-2*floor(first_code/64)}
.param b6={floor(first_code/64)-2*floor(first_code/128)}
Vc0_level c0_level 0 pulse({vdd*b0} {vdd*(1-b0)} {sweep_start+(1-first_code+floor(first_code/1)*1)*slot-10p} 20p 20p {1*slot-20p} {2*slot})
Vc1_level c1_level 0 pulse({vdd*b1} {vdd*(1-b1)} {sweep_start+(2-first_code+floor(first_code/2)*2)*slot-10p} 20p 20p {2*slot-20p} {4*slot})
Vc2_level c2_level 0 pulse({vdd*b2} {vdd*(1-b2)} {sweep_start+(4-first_code+floor(first_code/4)*4)*slot-10p} 20p 20p {4*slot-20p} {8*slot})
Vc3_level c3_level 0 pulse({vdd*b3} {vdd*(1-b3)} {sweep_start+(8-first_code+floor(first_code/8)*8)*slot-10p} 20p 20p {8*slot-20p} {16*slot})
Vc4_level c4_level 0 pulse({vdd*b4} {vdd*(1-b4)} {sweep_start+(16-first_code+floor(first_code/16)*16)*slot-10p} 20p 20p {16*slot-20p} {32*slot})
Vc5_level c5_level 0 pulse({vdd*b5} {vdd*(1-b5)} {sweep_start+(32-first_code+floor(first_code/32)*32)*slot-10p} 20p 20p {32*slot-20p} {64*slot})
Vc6_level c6_level 0 pulse({vdd*b6} {vdd*(1-b6)} {sweep_start+(64-first_code+floor(first_code/64)*64)*slot-10p} 20p 20p {64*slot-20p} {128*slot})
Rc0 c0_level c0 1k
Rc1 c1_level c1 1k
Rc2 c2_level c2 1k
Rc3 c3_level c3 1k
Rc4 c4_level c4 1k
Rc5 c5_level c5 1k
Rc6 c6_level c6 1k
Vrate_level rate_level 0 {vdd*rate_half}
Rrate rate_level rate_half 1k
Vgate_level gate_level 0 pwl(0 0 100p {vdd})
Rgate gate_level gate 200

* STROBE PATH
Xstrobe dqs gate dqs_int vdd_rx 0 rx_dqs_buffer
Xdelay dqs_int c0 c1 c2 c3 c4 c5 c6 rate_half dqs_d dqs_db vdd_rx 0 rx_delay_line

* NEXT STAGES
* Both slicers and the deserialiser load the strobes, with the DQ pad parked low
Xvref vref vdd_rx 0 rx_vref
Vdq_level dq_level 0 0
Rdq dq_level dq 40
Xslicer_even dq vref dqs_d q_even q_even_b vdd_rx 0 rx_slicer
Xslicer_odd dq vref dqs_db q_odd q_odd_b vdd_rx 0 rx_slicer
Xdeser dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd_rx 0 rx_deser2

.options klu minbreak=1e-15
.control
set num_threads=1
tran 2p $&tstop_control uic
let half = vdd_control / 2
* A measure that fails leaves no vector behind, so the lines after it stop the run with an error
* instead of printing the previous code's value
let code = first_control
while code <= last_control
  let begin = start_control + (code - first_control) * slot_control
  meas tran rise_delay trig v(dqs) val=$&half rise=1 td=$&begin targ v(dqs_d) val=$&half rise=1 td=$&begin
  meas tran fall_delay trig v(dqs) val=$&half fall=1 td=$&begin targ v(dqs_d) val=$&half fall=1 td=$&begin
  let rise_ps = rise_delay * 1e12
  let fall_ps = fall_delay * 1e12
  echo "rise_delay_ps_$&code = $&rise_ps"
  echo "fall_delay_ps_$&code = $&fall_ps"
  unlet rise_delay fall_delay
  let code = code + 1
end
.endc
.end
