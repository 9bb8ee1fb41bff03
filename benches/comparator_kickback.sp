tolzq comparator kickback on its sensed nodes and zq_bridge settling after a tap change
.include header.spice
.include cells.spice

* SUPPLY
Vsupply vdd 0 {vdd}

* STATIC CONTROLS
* Input select from the control block, chop low
Vsel0_level sel0_level 0 {vdd}
Rsel0 sel0_level sel0 1k
Vsel1_level sel1_level 0 0
Rsel1 sel1_level sel1 1k
Vchop_level chop_level 0 0
Rchop chop_level chop 1k

* TAP CODE
* Code 16 until 10 ns, then 0, 32, 15 and 16 again, 2 ns each, with 15 ps edges behind 1 kohm
Vs0_level s0_level 0 pwl(0 0 14n 0 14.015n {vdd} 16n {vdd} 16.015n 0)
Rs0 s0_level s0 1k
Vs1_level s1_level 0 pwl(0 0 14n 0 14.015n {vdd} 16n {vdd} 16.015n 0)
Rs1 s1_level s1 1k
Vs2_level s2_level 0 pwl(0 0 14n 0 14.015n {vdd} 16n {vdd} 16.015n 0)
Rs2 s2_level s2 1k
Vs3_level s3_level 0 pwl(0 0 14n 0 14.015n {vdd} 16n {vdd} 16.015n 0)
Rs3 s3_level s3 1k
Vs4_level s4_level 0 pwl(0 {vdd} 10n {vdd} 10.015n 0 16n 0 16.015n {vdd})
Rs4 s4_level s4 1k
Vs5_level s5_level 0 pwl(0 0 12n 0 12.015n {vdd} 14n {vdd} 14.015n 0)
Rs5 s5_level s5 1k

* CLOCK
* 1 GHz word clock from 100 ohm with 15 ps edges, rising from 1 ns to 6 ns, then held low so that
* the tap changes settle without kickback
Vclock clock_source 0 pwl(0 0 1n 0 1.015n {vdd} 1.5n {vdd} 1.515n 0 2n 0 2.015n {vdd} 2.5n {vdd}
+ 2.515n 0 3n 0 3.015n {vdd} 3.5n {vdd} 3.515n 0 4n 0 4.015n {vdd} 4.5n {vdd} 4.515n 0 5n 0
+ 5.015n {vdd} 5.5n {vdd} 5.515n 0)
Rclock clock_source clk 100

* SENSED NODES
* zq behind 120 ohm on the pad, zqd behind 120 ohm, avg behind the detector's RC output
Vzq zq_source 0 {vdd/2}
Rzq zq_source zq 120
Xpad zq vdd 0 pad_esd
Vzqd zqd_source 0 {vdd/2}
Rzqd zqd_source zqd 120
Vavg avg_source 0 {vdd/2}
Ravg avg_source avg 50k
Cavg avg 0 1p

* CELLS
Xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
Xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator
Cdec dec 0 2f
.ic v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

* SOLVER
* Gear and a 5 ps cap, as in comparator_offset.sp
.option method=gear

.control
set num_threads=1
let rail = @vsupply[dc]

* KICKBACK
* One run a sensed node (sel1 sel0 = 00 vmid, 01 zq, 11 avg). Peak is the largest excursion of a node
* through the fifth clock cycle from its level at that cycle's edge; residual is its level at the
* sixth edge less its level before the clock starts.
foreach select 0 1 3
  let bit1 = floor($select / 2)
  let bit0 = rail * ($select - 2 * bit1)
  let bit1 = rail * bit1
  alter vsel0_level = $&bit0
  alter vsel1_level = $&bit1
  tran 5p 6n 0 5p
  foreach node vref vmid zq avg
    let before = -1
    let at_edge = -1
    let at_next = -1
    let high = -1
    let low = -1
    meas tran before find v($node) at=0.9n
    meas tran at_edge find v($node) at=5n
    meas tran at_next find v($node) at=6n
    meas tran high max v($node) from=5n to=6n
    meas tran low min v($node) from=5n to=6n
    if before < 0 | at_edge < 0 | at_next < 0 | high < 0 | low < 0
      echo "error: no kickback figure for $node with select $select"
      quit 1
    end
    let peak_mv = 1000 * max(high - at_edge, at_edge - low)
    let residual_mv = 1000 * (at_next - before)
    echo "kick_peak_mv_$node{_sel}$select = $&peak_mv"
    echo "kick_residual_mv_$node{_sel}$select = $&residual_mv"
  end
  destroy all
  reset
end

* SETTLING
* The input of the StrongARM on the vref side (gb with chop low) after each tap change, the clock
* held low. Settled is within 0.25 mV of the level 50 ps before the next change, for good.
tran 5p 18n 0 5p
let points = length(time)
let count = vector(points)
let index = 0
foreach change 10e-9 12e-9 14e-9 16e-9
  let final = -1
  let final_at = $change + 1.95e-9
  meas tran final find v(xcomparator.gb) at=$&final_at
  if final < 0
    echo "error: no final level after the change at $change"
    quit 1
  end
  let outside = (abs(v(xcomparator.gb) - final) gt 0.00025) * (time ge $change) * (time le final_at)
  let last = vecmax(outside * count)
  if last < 1
    echo "error: the tap change at $change does not reach the input"
    quit 1
  end
  let settle_ps = (time[last + 1] - $change) * 1e12
  echo "tap_settle_ps_$&index = $&settle_ps"
  let index = index + 1
end
quit 0
.endc
.end
