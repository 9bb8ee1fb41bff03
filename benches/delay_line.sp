tolzq read strobe delay line: DQS pad to even strobe at each code of one rate
.include header.spice
.include cells.spice

* SUPPLY
Vsupply vdd 0 {vdd}

* DQS FROM THE DRAM SIDE
* Static low for a preamble, then the strobe through 40 ohm with 30 ps edges, 4 GHz at full rate
* and 2 GHz at half rate
.param period={250p*(1+rate_half)}
Vdqs dqs_source 0 pulse(0 {vdd} 40p 30p 30p {period/2-30p} {period})
Rdqs dqs_source pad 40
Xpad pad vdd 0 pad_esd

* STATIC CONTROLS
Vgate_level gate_level 0 {vdd}
Rgate gate_level gate 1k
Vrate_level rate_level 0 {vdd*rate_half}
Rrate rate_level rate_half 1k
Vc0_level c0_level 0 0
Rc0 c0_level c0 1k
Vc1_level c1_level 0 0
Rc1 c1_level c1 1k
Vc2_level c2_level 0 0
Rc2 c2_level c2 1k
Vc3_level c3_level 0 0
Rc3 c3_level c3 1k
Vc4_level c4_level 0 0
Rc4 c4_level c4 1k
Vc5_level c5_level 0 0
Rc5 c5_level c5 1k
Vc6_level c6_level 0 0
Rc6 c6_level c6 1k

* SWEEP LIMITS
* Carried into the control block as the values of these unconnected sources
Vfirst first 0 {first_code}
Vlast last 0 {last_code}
Vperiod period 0 {period}

* STROBE PATH
Xbuffer pad gate dqs_int vdd 0 rx_dqs_buffer
Xdelay dqs_int c0 c1 c2 c3 c4 c5 c6 rate_half dqs_d dqs_db vdd 0 rx_delay_line

* NEXT STAGES
* The DQ pad is parked low
Xvref vref vdd 0 rx_vref
Vdq_level dq_level 0 0
Rdq dq_level dq 40
Xslicer_even dq vref dqs_d q_even q_even_b vdd 0 rx_slicer
Xslicer_odd dq vref dqs_db q_odd q_odd_b vdd 0 rx_slicer
Xdeser dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd 0 rx_deser2

* INITIAL STATE
* Every code starts from the static levels with the strobe low, as an operating point of the chain
* costs hundreds of Newton iterations. Nodes left out settle in the 40 ps before the first pad edge.
.ic v(pad)=0 v(gate)={vdd} v(dqs_int)=0 v(xbuffer.pad_b)={vdd}
+ v(xdelay.s0)={vdd} v(xdelay.tap1)=0 v(xdelay.s1)={vdd} v(xdelay.tap2)=0 v(xdelay.s2)={vdd} v(xdelay.tap3)=0 v(xdelay.s3)={vdd} v(xdelay.tap4)=0
+ v(xdelay.s4)={vdd} v(xdelay.tap5)=0 v(xdelay.s5)={vdd} v(xdelay.tap6)=0 v(xdelay.s6)={vdd} v(xdelay.tap7)=0 v(xdelay.s7)={vdd} v(xdelay.tap8)=0
+ v(xdelay.s8)={vdd} v(xdelay.tap9)=0 v(xdelay.s9)={vdd} v(xdelay.tap10)=0 v(xdelay.s10)={vdd} v(xdelay.tap11)=0 v(xdelay.s11)={vdd} v(xdelay.tap12)=0
+ v(xdelay.s12)={vdd} v(xdelay.tap13)=0 v(xdelay.s13)={vdd} v(xdelay.tap14)=0 v(xdelay.s14)={vdd} v(xdelay.tap15)=0
+ v(xdelay.mux)=0 v(xdelay.mux_b)={vdd}
+ v(xdelay.pass)={vdd} v(xdelay.split)=0
+ v(xdelay.foot2_in)=0 v(xdelay.foot1_in)=0 v(xdelay.foot0_in)=0
+ v(xdelay.foot2_mux)={vdd} v(xdelay.foot1_mux)={vdd} v(xdelay.foot0_mux)={vdd}
+ v(xdelay.rate_half_b)={vdd*(1-rate_half)}
+ v(xdelay.half_s0)={vdd} v(xdelay.half_s1)={vdd} v(xdelay.half_s2)={vdd} v(xdelay.half_s3)={vdd} v(xdelay.half_s4)={vdd} v(xdelay.half_s5)={vdd} v(xdelay.half_s6)={vdd} v(xdelay.half_s7)={vdd} v(xdelay.half_s8)={vdd} v(xdelay.half_s9)={vdd} v(xdelay.half_s10)={vdd} v(xdelay.half_s11)={vdd} v(xdelay.half_s12)={vdd} v(xdelay.half_s13)={vdd} v(xdelay.half_s14)={vdd}
+ v(xdelay.half_tap1)=0 v(xdelay.half_tap2)=0 v(xdelay.half_tap3)=0 v(xdelay.half_tap4)=0 v(xdelay.half_tap5)=0 v(xdelay.half_tap6)=0 v(xdelay.half_tap7)=0 v(xdelay.half_tap8)=0 v(xdelay.half_tap9)=0 v(xdelay.half_tap10)=0 v(xdelay.half_tap11)=0 v(xdelay.half_tap12)=0 v(xdelay.half_tap13)=0 v(xdelay.half_tap14)=0 v(xdelay.half_tap15)=0
+ v(xdelay.hfoot2_in)=0 v(xdelay.hfoot1_in)=0 v(xdelay.hfoot0_in)=0
+ v(xdelay.hmid2_in)=0 v(xdelay.hmid1_in)=0 v(xdelay.hmid0_in)=0
+ v(xdelay.hfoot2_mux)={vdd} v(xdelay.hfoot1_mux)={vdd} v(xdelay.hfoot0_mux)={vdd}
+ v(xdelay.hmid2_mux)={vdd} v(xdelay.hmid1_mux)={vdd} v(xdelay.hmid0_mux)={vdd}
+ v(dqs_d)=0 v(dqs_db)={vdd}

.control
set num_threads=1
let half = @vsupply[dc] / 2
let rail = @vsupply[dc]
let first = @vfirst[dc]
let last = @vlast[dc]
let period = @vperiod[dc]

* Each run stops at the first time point past the falling output, and its window only bounds
* a line that never gets there
let limit = 4 * period + 1n
save v(pad) v(dqs_d)
let code = first
while code <= last
  let rest = code
  foreach bit 0 1 2 3 4 5 6
    let level = rail * (rest - 2 * floor(rest / 2))
    alter vc{$bit}_level = $&level
    let rest = floor(rest / 2)
  end
  stop when v(dqs_d) > $&half
  tran 2p $&limit uic
  delete all
  stop when v(dqs_d) < $&half
  resume
  delete all

  * A measure that fails keeps the sentinel, and the run stops with an error
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(pad) val=$&half rise=1 targ v(dqs_d) val=$&half rise=1
  meas tran fall_delay trig v(pad) val=$&half fall=1 targ v(dqs_d) val=$&half fall=1
  if rise_delay < 0
    echo "error: no rising delay at code $&code"
    quit 1
  end
  if fall_delay < 0
    echo "error: no falling delay at code $&code"
    quit 1
  end
  let rise_ps = rise_delay * 1e12
  let fall_ps = fall_delay * 1e12
  echo "rise_delay_ps_$&code = $&rise_ps"
  echo "fall_delay_ps_$&code = $&fall_ps"
  destroy all
  let code = code + 1
end
quit 0
.endc
.end
