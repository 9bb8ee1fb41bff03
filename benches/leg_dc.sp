leg_dc: unit leg impedance, linearity and resistor share at every trim code
.include header.spice
.include cells.spice

* SUPPLY AND PAD FORCE
vsupply vdd 0 {vdd}
vpad pad 0 {vdd/2}

* STATIC INPUTS THROUGH 1 KOHM
vgpu gpu_src 0 {vdd}
vgpd gpd_src 0 {vdd}
ven_pu en_pu_src 0 {vdd}
ven_pd_b en_pd_b_src 0 0
vtpb0 tpb0_src 0 0
vtpb1 tpb1_src 0 0
vtpb2 tpb2_src 0 0
vtpb3 tpb3_src 0 0
vtn0 tn0_src 0 {vdd}
vtn1 tn1_src 0 {vdd}
vtn2 tn2_src 0 {vdd}
vtn3 tn3_src 0 {vdd}
rgpu gpu_src gpu 1k
rgpd gpd_src gpd 1k
ren_pu en_pu_src en_pu 1k
ren_pd_b en_pd_b_src en_pd_b 1k
rtpb0 tpb0_src tpb0 1k
rtpb1 tpb1_src tpb1 1k
rtpb2 tpb2_src tpb2 1k
rtpb3 tpb3_src tpb3 1k
rtn0 tn0_src tn0 1k
rtn1 tn1_src tn1 1k
rtn2 tn2_src tn2 1k
rtn3 tn3_src tn3 1k

xleg gpu gpd en_pu en_pd_b tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd 0 tx_leg

* The segments are parallel branches between the forced pad and a rail. Their gate and every trim
* switch sit at a full rail, so the leg current at a code is the sum of its enabled segments. Every
* segment is swept once with all trim bits set, and the sixteen codes are formed from those
* currents. Each trim bit is then set alone and the leg current at VDDQ/2 must match the sum,
* which proves the decode. This avoids a sweep per code and the operating point that every change
* of code needs.

.control
let vq = @vsupply[dc]
let low = 0.2 * vq
let high = 0.8 * vq
let step = vq / 50
let points = 31
let mid = 15

foreach side 0 1
  if $side = 0
    set prefix = pu
    alter vgpu dc = $&vq
    alter vgpd dc = $&vq
  else
    set prefix = pd
    alter vgpu dc = 0
    alter vgpd dc = 0
  end
  alter vtpb0 dc = 0
  alter vtpb1 dc = 0
  alter vtpb2 dc = 0
  alter vtpb3 dc = 0
  alter vtn0 dc = $&vq
  alter vtn1 dc = $&vq
  alter vtn2 dc = $&vq
  alter vtn3 dc = $&vq

  * SEGMENT SWEEP, ALL BITS SET
  let rows = 0
  dc vpad $&low $&high $&step
  let rows = length(v(pad))
  if rows < points
    echo "error: {$prefix} sweep failed"
    quit 1
  end
  set sweep = $curplot
  if $side = 0
    let vleg = vq - v(pad)[0,30]
    let ileg = i(vpad)[0,30]
    let vr_base = v(xleg.pu_base_drain)[0,30] - v(pad)[0,30]
    let vr0 = v(xleg.pu0_drain)[0,30] - v(pad)[0,30]
    let vr1 = v(xleg.pu1_drain)[0,30] - v(pad)[0,30]
    let vr2 = v(xleg.pu2_drain)[0,30] - v(pad)[0,30]
    let vr3 = v(xleg.pu3_drain)[0,30] - v(pad)[0,30]
    let i_base = vr_base / @r.xleg.rpu_base[resistance]
    let i0 = vr0 / @r.xleg.rpu0[resistance]
    let i1 = vr1 / @r.xleg.rpu1[resistance]
    let i2 = vr2 / @r.xleg.rpu2[resistance]
    let i3 = vr3 / @r.xleg.rpu3[resistance]
  else
    let vleg = v(pad)[0,30]
    let ileg = -i(vpad)[0,30]
    let vr_base = v(pad)[0,30] - v(xleg.pd_base_drain)[0,30]
    let vr0 = v(pad)[0,30] - v(xleg.pd0_drain)[0,30]
    let vr1 = v(pad)[0,30] - v(xleg.pd1_drain)[0,30]
    let vr2 = v(pad)[0,30] - v(xleg.pd2_drain)[0,30]
    let vr3 = v(pad)[0,30] - v(xleg.pd3_drain)[0,30]
    let i_base = vr_base / @r.xleg.rpd_base[resistance]
    let i0 = vr0 / @r.xleg.rpd0[resistance]
    let i1 = vr1 / @r.xleg.rpd1[resistance]
    let i2 = vr2 / @r.xleg.rpd2[resistance]
    let i3 = vr3 / @r.xleg.rpd3[resistance]
  end
  let ok = 0
  if abs(v(pad)[mid] / vq - 0.5) < 1e-3
    let ok = 1
  end
  if ok = 0
    echo "error: {$prefix} mid point off VDDQ/2"
    quit 1
  end
  let ok = 0
  if vecmax(abs((i_base + i0 + i1 + i2 + i3) / ileg - 1)) < 1e-3
    let ok = 1
  end
  if ok = 0
    echo "error: {$prefix} segment currents do not add up to the pad current"
    quit 1
  end

  * FIGURES PER CODE
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let b0 = $code % 2
    let b1 = floor($code / 2) % 2
    let b2 = floor($code / 4) % 2
    let b3 = floor($code / 8) % 2
    let z = vleg / (i_base + b0 * i0 + b1 * i1 + b2 * i2 + b3 * i3)
    let zmid = z[mid]
    let lin = vecmax(abs(z / zmid - 1)) * 100
    let share = vr_base[mid]
    if b0 * vr0[mid] > 0
      if vr0[mid] < share
        let share = vr0[mid]
      end
    end
    if b1 * vr1[mid] > 0
      if vr1[mid] < share
        let share = vr1[mid]
      end
    end
    if b2 * vr2[mid] > 0
      if vr2[mid] < share
        let share = vr2[mid]
      end
    end
    if b3 * vr3[mid] > 0
      if vr3[mid] < share
        let share = vr3[mid]
      end
    end
    let share = share / vleg[mid] * 100
    echo "{$prefix}_ohm_$code = $&zmid"
    echo "{$prefix}_lin_pct_$code = $&lin"
    echo "{$prefix}_rshare_pct_$code = $&share"
  end

  * DECODE CHECK, ONE BIT AT A TIME
  * Only the side under test changes its bits. The other side keeps every switch on, because a
  * node between an off switch and an off FinFET floats and stalls the operating point.
  foreach code 0 1 2 4 8
    let b0 = $code % 2
    let b1 = floor($code / 2) % 2
    let b2 = floor($code / 4) % 2
    let b3 = floor($code / 8) % 2
    if $side = 0
      let level = vq - b0 * vq
      alter vtpb0 dc = $&level
      let level = vq - b1 * vq
      alter vtpb1 dc = $&level
      let level = vq - b2 * vq
      alter vtpb2 dc = $&level
      let level = vq - b3 * vq
      alter vtpb3 dc = $&level
    else
      let level = b0 * vq
      alter vtn0 dc = $&level
      let level = b1 * vq
      alter vtn1 dc = $&level
      let level = b2 * vq
      alter vtn2 dc = $&level
      let level = b3 * vq
      alter vtn3 dc = $&level
    end
    let expected = i_base[mid] + b0 * i0[mid] + b1 * i1[mid] + b2 * i2[mid] + b3 * i3[mid]
    op
    let measured = abs(i(vpad))
    set check = $curplot
    setplot $sweep
    let measured = {$check}.measured
    let ok = 0
    if abs(measured / expected - 1) < 5e-3
      let ok = 1
    end
    if ok = 0
      echo "error: {$prefix} decode check fails at code $code"
      quit 1
    end
  end
end
quit 0
.endc
.end
