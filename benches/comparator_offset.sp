tolzq comparator input-referred offset: zq ramped across the VDDQ/2 tap of zq_bridge
.include header.spice
.include cells.spice

* TIMING
* First clock edge 0.5 ns after the operating point, one decision a 1 ns clock
.param settle=0.5n period=1n

* SUPPLY
Vsupply vdd 0 {vdd}

* STATIC CONTROLS
* Bridge code 16 (VDDQ/2 on vref), sel1 sel0 = 01 (zq on inp), chop from the appended line
Vs0_level s0_level 0 0
Rs0 s0_level s0 1k
Vs1_level s1_level 0 0
Rs1 s1_level s1 1k
Vs2_level s2_level 0 0
Rs2 s2_level s2 1k
Vs3_level s3_level 0 0
Rs3 s3_level s3 1k
Vs4_level s4_level 0 {vdd}
Rs4 s4_level s4 1k
Vs5_level s5_level 0 0
Rs5 s5_level s5 1k
Vsel0_level sel0_level 0 {vdd}
Rsel0 sel0_level sel0 1k
Vsel1_level sel1_level 0 0
Rsel1 sel1_level sel1 1k
Vchop_level chop_level 0 {chop*vdd}
Rchop chop_level chop 1k

* CLOCK
* 1 GHz word clock from 100 ohm with 15 ps edges
Vclock clock_source 0 pulse(0 {vdd} {settle} 15p 15p {period/2-15p} {period})
Rclock clock_source clk 100

* SENSED NODES
* zq through 120 ohm onto the pad, as the pull-up replica and the reference hold it. The control
* block moves the source level between decisions.
Vzq zq_source 0 pwl(0 {vdd/2} 1 {vdd/2})
Rzq zq_source zq 120
Xpad zq vdd 0 pad_esd
* zqd at VDDQ/2 behind 120 ohm, avg behind the detector's RC output
Vzqd zqd_source 0 {vdd/2}
Rzqd zqd_source zqd 120
Vavg avg_source 0 {vdd/2}
Ravg avg_source avg 50k
Cavg avg 0 1p

* CELLS
Xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
Xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator dvt={dvt}
Cdec dec 0 2f

* The latch starts from a 0, the decision below the ramp
.ic v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

* Timing reaches the control block as the values of these unconnected sources
Vsettle settle_value 0 {settle}
Vperiod period_value 0 {period}

* SOLVER
* Gear and a 5 ps cap on the step. With longer steps Newton diverges in the regeneration and the
* run stops with a step of 1e-23 s (doc/notes/comparator-offset-bench.md).
.option method=gear

.control
set num_threads=1
let rail = @vsupply[dc]
let half = rail / 2
let settle = @vsettle[dc]
let period = @vperiod[dc]
let limit = settle + 30 * period
save v(dec) v(zq) v(vref)

* COARSE SEARCH
* Seven decisions halve a +-128 mV window around vref as it stands at the first clock edge, the
* source moving 400 ps after each edge, once dec has settled
let low = -0.128
let high = 0.128
let level = 0
let level_old = half
let centre = half
let edge = 0
while edge < 7
  let read_at = settle + edge * period + 400p
  stop when time > $&read_at
  if edge eq 0
    tran 5p $&limit 0 5p
    let centre = -1
    meas tran centre find v(vref) at=$&settle
    if centre < 0
      echo "error: no vref at the first clock edge"
      quit 1
    end
  else
    resume
  end
  delete all
  let now = time[length(time) - 1]
  if now < read_at
    echo "error: the run stopped before decision $&edge was read"
    quit 1
  end
  if v(dec)[length(time) - 1] > half
    let high = level
  else
    let low = level
  end
  let level = (low + high) / 2
  if edge eq 6
    let level = low - 0.0012
  end
  let level_now = centre + level
  let move_end = now + 100p
  alter @vzq[pwl] = [ 0 $&level_old $&now $&level_old $&move_end $&level_now ]
  let level_old = level_now
  let edge = edge + 1
end
if low < -0.127 | high > 0.127
  echo "error: no flip within 128 mV of vref"
  quit 1
end

* SLOW RAMP
* 0.4 mV a decision from 1.2 mV below the coarse window, so the flip is met from below within
* eight decisions. The flip is the mean input of the first decision of 1 and the one before,
* both read at their clock edges as v(zq) - v(vref).
let step = 0.0004
let first_edge = settle + 7 * period
let ramp_end = first_edge + 12 * period
let level_end = centre + level + 12 * step
let level_now = centre + level
alter @vzq[pwl] = [ 0 $&level_now $&first_edge $&level_now $&ramp_end $&level_end ]
stop when v(dec) < $&half
resume
delete all
let now = time[length(time) - 1]
if now > first_edge + period
  echo "error: dec is not low after the first decision of the ramp"
  quit 1
end
stop when v(dec) > $&half
resume
delete all
let now = time[length(time) - 1]
if now > ramp_end | v(dec)[length(time) - 1] < half
  echo "error: no flip in the ramp"
  quit 1
end
let edge = floor((now - settle) / period)
let at_one = settle + edge * period
let at_zero = at_one - period
if at_zero < first_edge - period / 2
  echo "error: the ramp flips on its first decision"
  quit 1
end
let zq_one = -1
let zq_zero = -1
let vref_one = -1
let vref_zero = -1
meas tran zq_one find v(zq) at=$&at_one
meas tran zq_zero find v(zq) at=$&at_zero
meas tran vref_one find v(vref) at=$&at_one
meas tran vref_zero find v(vref) at=$&at_zero
if zq_one < 0 | zq_zero < 0 | vref_one < 0 | vref_zero < 0
  echo "error: no input at the flip"
  quit 1
end

let flip_mv = (zq_one - vref_one + zq_zero - vref_zero) / 2 * 1000
let flip_step_mv = (zq_one - vref_one - zq_zero + vref_zero) * 1000
echo "flip_mv = $&flip_mv"
echo "flip_step_mv = $&flip_step_mv"
quit 0
.endc
.end
