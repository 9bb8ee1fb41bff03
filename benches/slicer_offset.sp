rx_slicer input-referred offset against delvtrand
.include header.spice
.include cells.spice

* dvt giving +45 mV and -45 mV (3 sigma of 15 mV) at tt, found by this deck
.csparam dvt_pos=-0.04497
.csparam dvt_neg=0.04503
.param vos=0 dv=0 prev=0

* The latch starts from the previous decision, so that its outputs do not resolve from the
* metastable point during the evaluation and disturb it.
.ic v(q)={prev*vdd} v(qb)={(1-prev)*vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
XV vref vdd 0 rx_vref

* CLOCK
* One rising edge at 100 ps, 15 ps long, from 200 ohm
vclock clock_source 0 pwl(0 0 100p 0 115p {vdd})
rclock clock_source clk 200

* INPUT
* 40 ohm source and the 250 fF pad, which absorbs the kickback as on the DQ pad
vin in_source 0 {vdd/2+vos}
rin in_source in 40
cpad in 0 250f

X1 in vref clk q qb vdd 0 rx_slicer dvt={dv}
cq q 0 0.5f
cqb qb 0 0.5f

.control
set noaskquit

* JOBS
* 0 to 2 measure dvt = 0, dvt_pos and dvt_neg. Jobs 3 and 4 take one secant step from dvt = 0
* through dvt_pos towards +45 mV and through dvt_neg towards -45 mV.
let dvt = vector(5)
let offset = vector(5)
let dvt[0] = 0
let dvt[1] = dvt_pos
let dvt[2] = dvt_neg
let failed = 0
let target = 0
let xa = 0
let oa = 0
let xb = 0
let ob = 0
let dvt_now = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let final_split = 0
let threshold_sum = 0
let hysteresis = 0

let job = 0
while job < 5
  if job eq 3
    let target = 0.045
    let xa = dvt[0]
    let oa = offset[0]
    let xb = dvt[1]
    let ob = offset[1]
  end
  if job eq 4
    let target = -0.045
    let xa = dvt[0]
    let oa = offset[0]
    let xb = dvt[2]
    let ob = offset[2]
  end
  if job ge 3
    if ob eq oa
      echo error: offset does not move with dvt
      let failed = 1
      break
    end
    let dvt[job] = xb + (target - ob) * (xb - xa) / (ob - oa)
  end

  * BISECTION ON THE INPUT
  * 16 steps over +-200 mV on the sign of op - on at 230 ps, 115 ps into evaluation, once after
  * a 0 and once after a 1; the offset is their mean and the hysteresis their difference
  let dvt_now = dvt[job]
  alterparam dv = $&dvt_now
  let threshold_sum = 0
  foreach previous 0 1
    alterparam prev = $previous
    let low = -0.2
    let high = 0.2
    let step = 0
    while step < 16
      let middle = (low + high) / 2
      alterparam vos = $&middle
      reset
      tran 0.25p 230p
      let final_split = 0
      let final_split = v(x1.op)[length(v(x1.op)) - 1] - v(x1.on)[length(v(x1.on)) - 1]
      destroy all
      if final_split > 0
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    if high > 0.199 | low < -0.199
      echo error: threshold outside +-200 mV at dvt $&dvt_now
      let failed = 1
    end
    let threshold_sum = threshold_sum + (low + high) / 2
    if job eq 0
      let hysteresis = hysteresis + (low + high) / 2 * (2 * $previous - 1)
    end
  end
  let offset[job] = threshold_sum / 2

  let job = job + 1
end

* RESULTS
let offset_zero_mv = offset[0] * 1000
let hysteresis_mv = hysteresis * 1000
let offset_pos_mv = offset[1] * 1000
let offset_neg_mv = offset[2] * 1000
let dvt_for_pos = dvt[3]
let dvt_for_neg = dvt[4]
let found_pos_mv = offset[3] * 1000
let found_neg_mv = offset[4] * 1000
echo offset_zero_mv = $&offset_zero_mv
echo hysteresis_mv = $&hysteresis_mv
echo offset_pos_mv = $&offset_pos_mv
echo offset_neg_mv = $&offset_neg_mv
echo dvt_for_pos = $&dvt_for_pos
echo dvt_for_neg = $&dvt_for_neg
echo found_pos_mv = $&found_pos_mv
echo found_neg_mv = $&found_neg_mv
if failed > 0
  echo error: slicer offset search failed
  quit 1
end
quit 0
.endc
.end
