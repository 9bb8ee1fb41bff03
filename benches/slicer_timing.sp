rx_slicer clock-to-q, sensitivity, aperture and input capacitance
.include header.spice
.include cells.spice

.param level_a=0 level_b=0 ts=1n prev=0 clock_start=0
.csparam vdd_control={vdd}

* The latch starts from the previous decision, opposite to the one under test
.ic v(q)={prev*vdd} v(qb)={(1-prev)*vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
XV vref vdd 0 rx_vref

* CLOCK
* Evaluation from 107.5 ps to 232.5 ps (50% points), 15 ps edges, 200 ohm
vclock clock_source 0 pwl(0 {clock_start} 100p 0 115p {vdd} 225p {vdd} 240p 0)
rclock clock_source clk 200

* INPUT
* level_a until ts, then a 1 ps step to level_b, both relative to VDDQ/2. 40 ohm and no pad
* capacitance, so that the step reaches the input pair within a picosecond.
vin in_source 0 pwl(0 {vdd/2+level_a} {ts} {vdd/2+level_a} {ts+1p} {vdd/2+level_b}) ac 1
rin in_source in 40

X1 in vref clk q qb vdd 0 rx_slicer dvt=0

* LOAD
* Two latch inputs of rx_deser2 and their wiring
cq q 0 1f
cqb qb 0 1f

.control
set noaskquit
let failed = 0
let half_vdd = vdd_control / 2
let clock_rise = 0
let clock_fall = 0
let q_cross = 0
let q_final = 0
let level = 0
let sign = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let correct = 0
let previous = 0
let k = 0

* CLOCK-TO-Q
* q rising and falling for 250 mV and 20 mV, each from the opposite previous decision
let case_level = vector(4)
let case_level[0] = 0.25
let case_level[1] = -0.25
let case_level[2] = 0.02
let case_level[3] = -0.02
let tcq = vector(4)
let k = 0
while k < 4
  let level = case_level[k]
  alterparam level_a = $&level
  alterparam level_b = $&level
  if level > 0
    alterparam prev = 0
  else
    alterparam prev = 1
  end
  reset
  tran 0.25p 240p
  let clock_rise = -1
  let q_cross = -1
  meas tran clock_rise when v(clk)=$&half_vdd rise=1 > /dev/null
  if level > 0
    meas tran q_cross when v(q)=$&half_vdd rise=1 > /dev/null
  else
    meas tran q_cross when v(q)=$&half_vdd fall=1 > /dev/null
  end
  let tcq[k] = q_cross - clock_rise
  if tcq[k] le 0 | tcq[k] ge 125e-12
    echo error: no decision within the half cycle at $&level V
    let failed = 1
  end
  destroy all
  let k = k + 1
end

* SENSITIVITY
* The smallest input for which q holds the right decision when the clock falls, for either sign
* and either previous decision. 14 steps of bisection on a log scale from 1 uV to 100 mV.
let sensitivity = vector(4)
let k = 0
while k < 4
  let sign = 1 - 2 * (k % 2)
  let previous = floor(k / 2)
  alterparam prev = $&previous
  let low = -6
  let high = -1
  let step = 0
  while step < 14
    let middle = (low + high) / 2
    let level = sign * 10^middle
    alterparam level_a = $&level
    alterparam level_b = $&level
    reset
    tran 0.25p 240p
    let clock_fall = -1
    let q_final = half_vdd
    meas tran clock_fall when v(clk)=$&half_vdd fall=1 > /dev/null
    meas tran q_final find v(q) at=$&clock_fall > /dev/null
    let correct = (q_final - half_vdd) * sign
    destroy all
    if correct > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  if high > -1.01
    echo error: no correct decision within the half cycle at 100 mV
    let failed = 1
  end
  let sensitivity[k] = 10^high
  let k = k + 1
end

* APERTURE
* A 20 mV step from -frac*20 mV to (1-frac)*20 mV moves the decision to 1 if it comes early
* enough. The step time is bisected (14 steps over 60 to 160 ps) for frac = 0.1 and 0.9, and the
* aperture is the time between the two, the 10% to 90% width of the sampling function.
let flip_time = vector(2)
let k = 0
alterparam prev = 0
foreach frac 0.1 0.9
  let level = -$frac * 0.02
  alterparam level_a = $&level
  let level = (1 - $frac) * 0.02
  alterparam level_b = $&level
  let low = 60e-12
  let high = 160e-12
  let step = 0
  while step < 14
    let middle = (low + high) / 2
    alterparam ts = $&middle
    reset
    tran 0.25p 240p
    let q_final = half_vdd
    meas tran q_final find v(q) at=230p > /dev/null
    destroy all
    if q_final > half_vdd
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  if low < 61e-12 | high > 159e-12
    echo error: aperture edge outside the 60 to 160 ps search
    let failed = 1
  end
  let flip_time[k] = (low + high) / 2
  let k = k + 1
end
alterparam ts = 1n

* INPUT CAPACITANCE
* At 1 GHz with the clock held low (precharge) and high (evaluating a 100 mV input)
let input_cap = vector(2)
alterparam level_a = 0.1
alterparam level_b = 0.1
let k = 0
while k < 2
  let clock_level = k * vdd_control
  alterparam clock_start = $&clock_level
  reset
  ac lin 1 1e9 1e9
  let input_cap[k] = -imag(i(vin)) / (2 * pi * 1e9)
  destroy all
  let k = k + 1
end

* RESULTS
let tcq_rise_250mv_ps = tcq[0] * 1e12
let tcq_fall_250mv_ps = tcq[1] * 1e12
let tcq_rise_20mv_ps = tcq[2] * 1e12
let tcq_fall_20mv_ps = tcq[3] * 1e12
let sensitivity_uv = vecmax(sensitivity) * 1e6
let aperture_ps = (flip_time[0] - flip_time[1]) * 1e12
let aperture_centre_ps = (flip_time[0] + flip_time[1]) / 2 * 1e12 - 107.5
let input_cap_precharge_ff = input_cap[0] * 1e15
let input_cap_evaluate_ff = input_cap[1] * 1e15
echo tcq_rise_250mv_ps = $&tcq_rise_250mv_ps
echo tcq_fall_250mv_ps = $&tcq_fall_250mv_ps
echo tcq_rise_20mv_ps = $&tcq_rise_20mv_ps
echo tcq_fall_20mv_ps = $&tcq_fall_20mv_ps
echo sensitivity_uv = $&sensitivity_uv
echo aperture_ps = $&aperture_ps
echo aperture_centre_ps = $&aperture_centre_ps
echo input_cap_precharge_ff = $&input_cap_precharge_ff
echo input_cap_evaluate_ff = $&input_cap_evaluate_ff
if aperture_ps le 0
  echo error: aperture edges in the wrong order
  let failed = 1
end
if failed > 0
  echo error: slicer timing failed
  quit 1
end
quit 0
.endc
.end
