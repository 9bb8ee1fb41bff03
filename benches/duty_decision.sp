tolzq duty decisions: DQS writer into the duty detector, the bridge and the comparator on the average
.include header.spice
.include standins.spice
.include cells.spice
.include root/circuits/tx_driver.sp
.include root/benches/channel.sp
.include root/benches/dram.sp

* scripts/duty_decision.py writes the sources of the phases, the word clock and every register
* level, the detector's starting level (ic_level) and the times of the decisions below.
.include duty_decision_stimulus.spice

* SUPPLY
Vdd vdd 0 PWL(0 0 100p {vdd})

* PHASE SOURCES AND WORD CLOCK
Rph0 ph0_src ph_trim_in0 100
Rph1 ph1_src ph_trim_in1 100
Rph2 ph2_src ph_trim_in2 100
Rph3 ph3_src ph_trim_in3 100
Rclk clk_word_src clk 100

* PHASE TRIM AND PHASE LINES
Xtrim ph_trim_in0 ph_trim_in1 ph_trim_in2 ph_trim_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6
+ p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6 p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6
+ ph_in0 ph_in1 ph_in2 ph_in3 vdd 0 tx_dcc
Xphases ph_in0 ph_in1 ph_in2 ph_in3 ph0 ph1 ph2 ph3 vdd 0 tx_phase_buffer

* DQS PATH
* The tap leg takes the bit gates, so one predriver drives all 8.5 legs
Xmux d0 d1 d2 d3 ph0 ph1 ph2 ph3 mux_out vdd 0 tx_mux4
Xpredriver mux_out en_pu en_pd gpu gpd vdd 0 tx_predriver legs=8.5
Xdriver gpu gpd gpu gpd lpu0 lpu1 lpu2 lpu3 lpu4 lpu5 lpu6 lpu7 lpu8 lpdb0 lpdb1 lpdb2 lpdb3 lpdb4 lpdb5 lpdb6 lpdb7 lpdb8
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 dqs vdd 0 tx_driver
Xpad dqs vdd 0 pad_esd
Xdetector dqs detector_en avg vdd 0 duty_detector

* DQ AND DQ TAP MUXES ON THE SAME PHASE LINES
Xmux_dq dq_d dq_d dq_d dq_d ph0 ph1 ph2 ph3 mux_dq_out vdd 0 tx_mux4
Xmux_tap dq_d dq_d dq_d dq_d ph0 ph1 ph2 ph3 mux_tap_out vdd 0 tx_mux4
Cmux_dq_out mux_dq_out 0 1f
Cmux_tap_out mux_tap_out 0 1f
Rdq_d dq_d 0 1k

* CHANNEL AND DRAM
Xchannel dqs dram_dqs channel1
Xdram dram_dqs dram_write_load

* BRIDGE AND COMPARATOR
* sel picks avg. zq and zqd are not selected; they sit at VDDQ/2 behind the 120 ohm of the
* replica's leg against the reference, as on the slice.
Xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
Rzq_up vdd zq 240
Rzq_down zq 0 240
Rzqd_up vdd zqd 240
Rzqd_down zqd 0 240
Xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator dvt=0
Cdec dec 0 1f

* The detector's two capacitors and its pass-gate side start at ic_level, with the detector off
* until the line has charged. The pass-gate side would otherwise charge from 0 V through the ladder
* and take about 0.5 mV off the average.
.ic v(avg)={ic_level} v(xdetector.mid)={ic_level} v(xdetector.tap)={ic_level}
.options klu minbreak=1e-15
.tran {tstep} {tstop} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata duty_decision_pad.txt v(dqs)
let slot = 0
while slot < slots
  let edge = first_edge + slot * slot_time
  let at = edge + read_delay
  meas tran dec_now find v(dec) at=$&at
  meas tran avg_now find v(avg) at=$&edge
  meas tran vref_now find v(vref) at=$&edge
  echo "dec_$&slot = $&dec_now"
  echo "avg_$&slot = $&avg_now"
  echo "vref_$&slot = $&vref_now"
  let slot = slot + 1
end
let slot = 0
while slot < slots
  let from = first_edge + (slot - 0.5) * slot_time
  let to = from + slot_time
  meas tran tap_mean avg v(xdetector.tap) from=$&from to=$&to
  meas tran avg_mean avg v(avg) from=$&from to=$&to
  meas tran pad_mean avg v(dqs) from=$&from to=$&to
  echo "tap_mean_$&slot = $&tap_mean"
  echo "avg_mean_$&slot = $&avg_mean"
  echo "pad_mean_$&slot = $&pad_mean"
  let slot = slot + 1
end
quit 0
.endc
.end
