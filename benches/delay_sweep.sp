tolzq read strobe delay sweep: DQS pad to slicer clock at every rx_delay_line code
.include header.spice
.include cells.spice

* SUPPLY
Vsupply vdd 0 {vdd}

* DQS FROM THE DRAM SIDE
* Static low for a preamble, then the 4 GHz strobe through 40 ohm with 30 ps edges
Vdqs dqs_source 0 pulse(0 {vdd} 40p 30p 30p 95p 250p)
Rdqs dqs_source pad 40
Xpad pad vdd 0 pad_esd

* STATIC CONTROLS
* The code levels are set for each run by the sweep below
Vgate_level gate_level 0 {vdd}
Rgate gate_level gate 1k
Vrate_level rate_level 0 0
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

* STROBE PATH
Xbuffer pad gate dqs_int vdd 0 rx_dqs_buffer
Xdelay dqs_int c0 c1 c2 c3 c4 c5 c6 rate_half dqs_d dqs_db vdd 0 rx_delay_line

* NEXT STAGES
* The two slicers and the deserialiser load the strobes, with the DQ pad parked low
Xvref vref vdd 0 rx_vref
Vdq_level dq_level 0 0
Rdq dq_level dq 40
Xslicer_even dq vref dqs_d q_even q_even_b vdd 0 rx_slicer
Xslicer_odd dq vref dqs_db q_odd q_odd_b vdd 0 rx_slicer
Xdeser dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd 0 rx_deser2

* INITIAL STATE
* Each code starts from these static levels (strobe low) instead of an operating point, which
* took about 300 Newton iterations of gmin stepping a code. The 40 ps before the first pad edge
* let every node the list leaves out settle to within 0.05 ps of the operating point's delays.
.ic v(pad)=0 v(gate)=0.7 v(dqs_int)=0 v(xbuffer.pad_b)=0.7
+ v(xdelay.s0_1)=0.7 v(xdelay.s0_2)=0 v(xdelay.s0_3)=0.7 v(xdelay.tap1)=0
+ v(xdelay.s1_1)=0.7 v(xdelay.s1_2)=0 v(xdelay.s1_3)=0.7 v(xdelay.tap2)=0
+ v(xdelay.s2_1)=0.7 v(xdelay.s2_2)=0 v(xdelay.s2_3)=0.7 v(xdelay.tap3)=0
+ v(xdelay.s3_1)=0.7 v(xdelay.s3_2)=0 v(xdelay.s3_3)=0.7 v(xdelay.tap4)=0
+ v(xdelay.s4_1)=0.7 v(xdelay.s4_2)=0 v(xdelay.s4_3)=0.7 v(xdelay.tap5)=0
+ v(xdelay.s5_1)=0.7 v(xdelay.s5_2)=0 v(xdelay.s5_3)=0.7 v(xdelay.tap6)=0
+ v(xdelay.s6_1)=0.7 v(xdelay.s6_2)=0 v(xdelay.s6_3)=0.7 v(xdelay.tap7)=0 v(xdelay.tail)=0.7
+ v(xdelay.pair0)=0 v(xdelay.pair1)=0 v(xdelay.pair2)=0 v(xdelay.pair3)=0 v(xdelay.quad0)=0
+ v(xdelay.quad1)=0 v(xdelay.mux)=0 v(xdelay.mux_b)=0.7 v(xdelay.pass)=0.7 v(xdelay.split)=0
+ v(xdelay.foot3_in)=0 v(xdelay.foot2_in)=0 v(xdelay.foot1_in)=0 v(xdelay.foot0_in)=0
+ v(xdelay.foot3_mux)=0.7 v(xdelay.foot2_mux)=0.7 v(xdelay.foot1_mux)=0.7 v(xdelay.foot0_mux)=0.7
+ v(dqs_d)=0 v(dqs_db)=0.7

.control
let half = @vsupply[dc] / 2
let rail = @vsupply[dc]

* A measure that fails leaves no vector behind, so the next line stops the run with an error
* instead of printing the previous code's value.
* The first strobe cycle after the static preamble is measured, as it samples the first bit of a
* burst. Its falling pad edge crosses at 180 ps, and each run stops 25 ps after the previous code's
* falling delay, more than three times the largest code step.
let stop = 260p
let code = 0
while code < 128
  let rest = code
  foreach bit 0 1 2 3 4 5 6
    let level = rail * (rest - 2 * floor(rest / 2))
    alter vc{$bit}_level = $&level
    let rest = floor(rest / 2)
  end
  tran 2p $&stop uic
  meas tran rise_delay trig v(pad) val=$&half rise=1 targ v(dqs_d) val=$&half rise=1
  meas tran fall_delay trig v(pad) val=$&half fall=1 targ v(dqs_d) val=$&half fall=1
  meas tran odd_delay trig v(pad) val=$&half fall=1 targ v(dqs_db) val=$&half rise=1
  let rise_ps = rise_delay * 1e12
  let fall_ps = fall_delay * 1e12
  let skew_ps = (odd_delay - fall_delay) * 1e12
  echo "delay_ps_$&code = $&rise_ps"
  echo "fall_delay_ps_$&code = $&fall_ps"
  echo "skew_ps_$&code = $&skew_ps"
  let stop = 205p + fall_delay
  unlet rise_delay fall_delay odd_delay
  let code = code + 1
end
.endc
.end
