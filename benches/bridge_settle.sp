bridge_settle: zq_bridge's vref at each deciding edge after the largest tap changes, at the logic's timing
.include header.spice
.include cells.spice

* scripts/bridge_settle.py appends the number of clocks and one PWL level source for each of s0 to
* s5, sel0, sel1 and chop. A level steps one kit flop delay after a falling clock edge, with the
* flop's output edge, and the comparator decides on the next rising edge.
.param period=1e-9 clock_delay=50e-12 clock_edge=15e-12
.csparam period=period
.csparam clock_delay=clock_delay
.csparam clocks=clocks

* SUPPLY
vsupply vdd 0 {vdd}

* WORD CLOCK, 1 GHZ BEHIND 100 OHM
vclock clock_src 0 PULSE(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {period/2-clock_edge} {period})
rclock clock_src clk 100

* LEVELS THROUGH 1 KOHM AND 1 FF OF WIRE
rchop chop_level chop 1k
rsel0 sel0_level sel0 1k
rsel1 sel1_level sel1 1k
rs0 s0_level s0 1k
rs1 s1_level s1 1k
rs2 s2_level s2 1k
rs3 s3_level s3 1k
rs4 s4_level s4 1k
rs5 s5_level s5 1k
cchop chop 0 1f
csel0 sel0 0 1f
csel1 sel1 0 1f
cs0 s0 0 1f
cs1 s1 0 1f
cs2 s2 0 1f
cs3 s3 0 1f
cs4 s4 0 1f
cs5 s5 0 1f

* SENSED NODES
* zq at VDDQ/2 behind 120 ohm on the pad, as the replica holds it; zqd behind 120 ohm; avg behind
* the detector's divider
vzq zq_source 0 {vdd/2}
rzq zq_source zq 120
xpad zq vdd 0 pad_esd
vzqd zqd_source 0 {vdd/2}
rzqd zqd_source zqd 120
ravg_up vdd avg 20k
ravg_down avg 0 20k
cavg avg 0 50f

* BRIDGE AND ITS LOAD
xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator dvt=0
cdec dec 0 1f $ the capture flop D pin and its wire

* Source stepping straight away, as in zq_check.sp, where plain Newton fails on the comparator
.options klu noopiter gminsteps=0

.control
set num_threads=1
* A 10 ps cap gives the edges of a run at 2 ps and reltol=1e-4 within 1 uV at ss
let stop = clock_delay + (clocks - 1) * period + 10e-12
tran 1p $&stop 0 10p
let slot = 0
* vref as the clock starts to rise, before the decision kicks it
while slot < clocks
  let edge = clock_delay + slot * period
  let vref_now = -1
  meas tran vref_now find v(vref) at=$&edge
  echo "vref_$&slot = $&vref_now"
  let slot = slot + 1
end
quit 0
.endc
.end
