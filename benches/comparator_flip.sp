tolzq comparator flip point at a bridge tap on vmid, zq or zqd: the input bisected around a guess
.include header.spice
.include cells.spice

* TIMING
.param settle=0.5n period=1n

* SUPPLY
Vsupply vdd 0 {vdd}

* STATIC CONTROLS
* Bridge code from the appended tap bits, sel from the path (0 vmid, 1 zq, 2 zqd)
Vs0_level s0_level 0 {tap_s0*vdd}
Rs0 s0_level s0 1k
Vs1_level s1_level 0 {tap_s1*vdd}
Rs1 s1_level s1 1k
Vs2_level s2_level 0 {tap_s2*vdd}
Rs2 s2_level s2 1k
Vs3_level s3_level 0 {tap_s3*vdd}
Rs3 s3_level s3 1k
Vs4_level s4_level 0 {tap_s4*vdd}
Rs4 s4_level s4 1k
Vs5_level s5_level 0 {tap_s5*vdd}
Rs5 s5_level s5 1k
Vsel0_level sel0_level 0 {(path==1)*vdd}
Rsel0 sel0_level sel0 1k
Vsel1_level sel1_level 0 {(path==2)*vdd}
Rsel1 sel1_level sel1 1k
Vchop_level chop_level 0 {chop*vdd}
Rchop chop_level chop 1k

* CLOCK
Vclock clock_source 0 pulse(0 {vdd} {settle} 15p 15p {period/2-15p} {period})
Rclock clock_source clk 100

* SENSED NODES
* zq through 120 ohm onto the pad, as the replica and the reference hold it, and zqd through
* 120 ohm as legs B and C hold it. vmid is the bridge's own; it is moved by a current through
* 1 Mohm, which changes its source impedance by about 1%.
Vzq zq_source 0 pwl(0 {vdd/2} 1 {vdd/2})
Rzq zq_source zq 120
Xpad zq vdd 0 pad_esd
Vzqd zqd_source 0 pwl(0 {vdd/2} 1 {vdd/2})
Rzqd zqd_source zqd 120
Vinject inject_source 0 pwl(0 {vdd/2} 1 {vdd/2})
Rinject inject_source vmid 1meg
Vavg avg_source 0 {vdd/2}
Ravg avg_source avg 50k
Cavg avg 0 1p

* CELLS
Xbridge s0 s1 s2 s3 s4 s5 vmid vref vdd 0 zq_bridge
Xcomparator vmid zq zqd avg vref sel0 sel1 chop clk dec vdd 0 comparator dvt={dvt}
Cdec dec 0 2f

.ic v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

Vsettle settle_value 0 {settle}
Vperiod period_value 0 {period}
Vguess guess_value 0 {guess_mv}
Vwindow window_value 0 {window_mv}
Vdecisions decisions_value 0 {decisions}
Vpath path_value 0 {path}
Vlargest largest_value 0 {largest}

* SOLVER
* Gear and a 5 ps cap, as in comparator_offset.sp; a run that stops is made again with 2.5 ps
.option method=gear

.control
set num_threads=1
let rail = @vsupply[dc]
let half = rail / 2
let settle = @vsettle[dc]
let period = @vperiod[dc]
let guess = @vguess[dc] / 1000
let window = @vwindow[dc] / 1000
let decisions = @vdecisions[dc]
let path = @vpath[dc]
let largest = @vlargest[dc]
let first = 1
if path eq 0
  let first = 2
end
let limit = settle + (decisions + first + 2) * period
save v(dec) v(vmid) v(zq) v(zqd) v(vref)

* BISECTION
* The first edge finds vref and the node. On vmid the injection then steps by 1 V for one clock,
* which gives the node's gain, because the bridge's output resistance moves with the corner. The
* source then moves to the guess, and each decision halves the window, the source moving 400 ps
* after the edge. The input is read as the node less vref at each edge.
let low = -1
let high = 1
let level = 0
let level_old = half
let centre = half
let gain = 1
let node_first = 0
let vref_first = 0
let input_low = 0
let input_high = 0
let seen_low = 0
let seen_high = 0
let edge = 0
while edge < decisions + first
  let edge_at = settle + edge * period
  let read_at = edge_at + 400p
  stop when time > $&read_at
  if edge eq 0
    tran 5p $&limit 0 $&largest
  else
    resume
  end
  delete all
  let now = time[length(time) - 1]
  if now < read_at
    echo "error: the run stopped before decision $&edge was read"
    quit 1
  end
  let node_edge = -1
  let vref_edge = -1
  if path eq 0
    meas tran node_edge find v(vmid) at=$&edge_at
  end
  if path eq 1
    meas tran node_edge find v(zq) at=$&edge_at
  end
  if path eq 2
    meas tran node_edge find v(zqd) at=$&edge_at
  end
  meas tran vref_edge find v(vref) at=$&edge_at
  if node_edge < 0 | vref_edge < 0
    echo "error: no input at edge $&edge"
    quit 1
  end
  let level_now = half
  if edge eq 0
    let node_first = node_edge
    let vref_first = vref_edge
    if path eq 0
      let level_now = half + 1
    end
  end
  if edge eq first - 1
    if path eq 0
      let gain = node_edge - node_first
      if gain < 0.001
        echo "error: the injection moves vmid by $&gain of its step"
        quit 1
      end
    end
    let centre = half + (guess - node_first + vref_first) / gain
    let level_now = centre
  end
  if edge >= first
    if v(dec)[length(time) - 1] > half
      let high = level
      let input_high = node_edge - vref_edge
      let seen_high = 1
    else
      let low = level
      let input_low = node_edge - vref_edge
      let seen_low = 1
    end
    let level = (low + high) / 2
    let level_now = centre + level * window / gain
  end
  let move_end = now + 100p
  if path eq 0
    alter @vinject[pwl] = [ 0 $&level_old $&now $&level_old $&move_end $&level_now ]
  end
  if path eq 1
    alter @vzq[pwl] = [ 0 $&level_old $&now $&level_old $&move_end $&level_now ]
  end
  if path eq 2
    alter @vzqd[pwl] = [ 0 $&level_old $&now $&level_old $&move_end $&level_now ]
  end
  let level_old = level_now
  let edge = edge + 1
end

* A window that held no flip decides one way every time
if seen_low eq 0 | seen_high eq 0
  echo "error: the flip lies outside the window around the guess"
  quit 1
end
let flip_mv = (input_low + input_high) / 2 * 1000
let flip_step_mv = (input_high - input_low) * 1000
echo "flip_mv = $&flip_mv"
echo "flip_step_mv = $&flip_step_mv"
quit 0
.endc
.end
