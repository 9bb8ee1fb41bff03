zq_check: the logic's comparator levels replayed on the replica, bridge and comparator, one decision a word clock
.include header.spice
.include cells.spice
.include root/circuits/zq_replica.sp

* scripts/zq.py appends dvt, the number of clocks, the read delay, the largest time step and one
* PWL level source for every static input below. The levels step one kit flop delay after each falling clock edge, and
* dec is read a flop setup time ahead of the next falling edge, as the logic launches and
* captures them. The run starts from the operating point of the first clock's levels.
.param period=1e-9 clock_delay=50e-12 clock_edge=15e-12
.csparam period=period
.csparam clock_delay=clock_delay
.csparam read_delay=read_delay
.csparam clocks=clocks
.csparam largest=largest

* SUPPLY
vsupply vdd 0 {vdd}

* WORD CLOCK, 1 GHZ BEHIND 100 OHM
vclock clock_src 0 PULSE(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {period/2-clock_edge} {period})
rclock clock_src clk 100

* LEVELS THROUGH 1 KOHM AND 1 FF OF WIRE
ren en_level en 1k
rchop chop_level chop 1k
rsel0 sel0_level sel0 1k
rsel1 sel1_level sel1 1k
rs0 s0_level s0 1k
rs1 s1_level s1 1k
rs2 s2_level s2 1k
rs3 s3_level s3 1k
rs4 s4_level s4 1k
rs5 s5_level s5 1k
rtpb0 tpb0_level tpb0 1k
rtpb1 tpb1_level tpb1 1k
rtpb2 tpb2_level tpb2 1k
rtpb3 tpb3_level tpb3 1k
rtn0 tn0_level tn0 1k
rtn1 tn1_level tn1 1k
rtn2 tn2_level tn2 1k
rtn3 tn3_level tn3 1k
cen en 0 1f
cchop chop 0 1f
csel0 sel0 0 1f
csel1 sel1 0 1f
cs0 s0 0 1f
cs1 s1 0 1f
cs2 s2 0 1f
cs3 s3 0 1f
cs4 s4 0 1f
cs5 s5 0 1f
ctpb0 tpb0 0 1f
ctpb1 tpb1 0 1f
ctpb2 tpb2 0 1f
ctpb3 tpb3 0 1f
ctn0 tn0 0 1f
ctn1 tn1 0 1f
ctn2 tn2 0 1f
ctn3 tn3 0 1f

* REPLICA, PIN AND REFERENCE
xreplica en tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 zq zqd vdd 0 zq_replica
xpad zq vdd 0 pad_esd
rref zq 0 {rref}

* BRIDGE AND COMPARATOR
* avg is the duty detector's output, held here at VDDQ/2 by a 10 kohm divider.
xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
ravg_up vdd avg 20k
ravg_down avg 0 20k
cavg avg 0 50f
xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator dvt={dvt}
cdec dec 0 1f $ the capture flop D pin and its wire

* The operating point goes straight to source stepping. Plain Newton fails here and gmin stepping
* takes about four times the iterations.
.options klu noopiter gminsteps=0
.control
set num_threads=1
let stop = clock_delay + (clocks - 1) * period + read_delay + 10e-12
let step = 5e-12
tran $&step $&stop 0 $&largest
let slot = 0
* The sensed nodes are taken as the clock starts to rise, dec at the read
while slot < clocks
  let edge = clock_delay + slot * period
  let at = edge + read_delay
  meas tran dec_now find v(dec) at=$&at
  meas tran zq_now find v(zq) at=$&edge
  meas tran zqd_now find v(zqd) at=$&edge
  meas tran vref_now find v(vref) at=$&edge
  meas tran vmid_now find v(vmid) at=$&edge
  meas tran inp_now find v(xcomparator.inp) at=$&edge
  meas tran ga_now find v(xcomparator.ga) at=$&edge
  meas tran gb_now find v(xcomparator.gb) at=$&edge
  echo "dec_$&slot = $&dec_now"
  echo "inp_$&slot = $&inp_now"
  echo "ga_$&slot = $&ga_now"
  echo "gb_$&slot = $&gb_now"
  echo "zq_$&slot = $&zq_now"
  echo "zqd_$&slot = $&zqd_now"
  echo "vref_$&slot = $&vref_now"
  echo "vmid_$&slot = $&vmid_now"
  let slot = slot + 1
end
quit 0
.endc
.end
