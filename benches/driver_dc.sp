driver_dc: driver impedance and linearity with five legs on the bit, incremental impedance with the tap on
.include header.spice
.include cells.spice
.include root/circuits/tx_driver.sp

.param trim_pu=6 trim_pd=6
.csparam trim_pu=trim_pu
.csparam trim_pd=trim_pd

* SUPPLY AND PAD FORCE
vsupply vdd 0 {vdd}
vpad pad 0 {vdd/2}

* BIT AND TAP GATES THROUGH 1 KOHM
vgpu gpu_src 0 {vdd}
vgpd gpd_src 0 {vdd}
vgpu_tap gpu_tap_src 0 {vdd}
vgpd_tap gpd_tap_src 0 {vdd}
rgpu gpu_src gpu 1k
rgpd gpd_src gpd 1k
rgpu_tap gpu_tap_src gpu_tap 1k
rgpd_tap gpd_tap_src gpd_tap 1k

* LEG ENABLES THROUGH 1 KOHM
* Legs 0 to 4 on, legs 5 to 8 off; the pull-down enables are active low.
von on_src 0 {vdd}
voff off_src 0 0
ron on_src on 1k
roff off_src off 1k

* TRIM CODES THROUGH 1 KOHM
vtpb0 tpb0_src 0 {vdd*(1 - (floor(trim_pu) - 2*floor(trim_pu/2)))}
vtpb1 tpb1_src 0 {vdd*(1 - (floor(trim_pu/2) - 2*floor(trim_pu/4)))}
vtpb2 tpb2_src 0 {vdd*(1 - (floor(trim_pu/4) - 2*floor(trim_pu/8)))}
vtpb3 tpb3_src 0 {vdd*(1 - (floor(trim_pu/8) - 2*floor(trim_pu/16)))}
vtn0 tn0_src 0 {vdd*(floor(trim_pd) - 2*floor(trim_pd/2))}
vtn1 tn1_src 0 {vdd*(floor(trim_pd/2) - 2*floor(trim_pd/4))}
vtn2 tn2_src 0 {vdd*(floor(trim_pd/4) - 2*floor(trim_pd/8))}
vtn3 tn3_src 0 {vdd*(floor(trim_pd/8) - 2*floor(trim_pd/16))}
rtpb0 tpb0_src tpb0 1k
rtpb1 tpb1_src tpb1 1k
rtpb2 tpb2_src tpb2 1k
rtpb3 tpb3_src tpb3 1k
rtn0 tn0_src tn0 1k
rtn1 tn1_src tn1 1k
rtn2 tn2_src tn2 1k
rtn3 tn3_src tn3 1k

xdriver gpu gpd gpu_tap gpd_tap on on on on on off off off off off off off off off on on on on
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 pad vdd 0 tx_driver

.options klu
.control
* TRIM CODES FROM THE COMMAND LINE
* ngspice -b -D trim_pu=9 -D trim_pd=7 driver_dc.sp runs the deck at other codes.
if $?trim_pu
  alterparam trim_pu = $trim_pu
end
if $?trim_pd
  alterparam trim_pd = $trim_pd
end
reset
if trim_pu < 0 or trim_pu > 15 or trim_pu ne floor(trim_pu) or trim_pd < 0 or trim_pd > 15 or trim_pd ne floor(trim_pd)
  echo "error: trim codes must be whole numbers from 0 to 15"
  quit 1
end
echo "trim_pu_code = $&trim_pu"
echo "trim_pd_code = $&trim_pd"

let vq = @vsupply[dc]
let low = 0.2 * vq
let high = 0.8 * vq
let step = vq / 50
let points = 31
let mid = 15
let fine = 2e-3
let near_low = vq / 2 - fine
let near_high = vq / 2 + fine

foreach side 0 1
  * ALL FIVE LEGS ON THE BIT
  if $side = 0
    set prefix = pu
    alter vgpu dc = $&vq
    alter vgpd dc = $&vq
    alter vgpu_tap dc = $&vq
    alter vgpd_tap dc = $&vq
  else
    set prefix = pd
    alter vgpu dc = 0
    alter vgpd dc = 0
    alter vgpu_tap dc = 0
    alter vgpd_tap dc = 0
  end
  dc vpad $&low $&high $&step
  if length(v(pad)) < points
    echo "error: {$prefix} sweep failed"
    quit 1
  end
  let ok = 0
  if abs(v(pad)[mid] / vq - 0.5) < 1e-3
    let ok = 1
  end
  if ok = 0
    echo "error: {$prefix} mid point off VDDQ/2"
    quit 1
  end
  if $side = 0
    let z = (vq - v(pad)[0,30]) / i(vpad)[0,30]
  else
    let z = v(pad)[0,30] / -i(vpad)[0,30]
  end
  let ok = 0
  if vecmin(z) > 0
    let ok = 1
  end
  if ok = 0
    echo "error: {$prefix} current flows the wrong way"
    quit 1
  end
  let zmid = z[mid]
  let lin = vecmax(abs(z / zmid - 1)) * 100
  echo "{$prefix}_ohm = $&zmid"
  echo "{$prefix}_lin_pct = $&lin"

  * TAP LEG AGAINST THE BIT
  * The slope is taken over +-2 mV, where the opposing legs' currents are nearly linear.
  if $side = 0
    alter vgpu_tap dc = 0
    alter vgpd_tap dc = 0
  else
    alter vgpu_tap dc = $&vq
    alter vgpd_tap dc = $&vq
  end
  dc vpad $&near_low $&near_high $&fine
  if length(v(pad)) < 3
    echo "error: {$prefix} tap-on sweep failed"
    quit 1
  end
  let zinc = -(v(pad)[2] - v(pad)[0]) / (i(vpad)[2] - i(vpad)[0])
  let ok = 0
  if zinc > 0
    let ok = 1
  end
  if ok = 0
    echo "error: {$prefix} tap-on slope is not a resistance"
    quit 1
  end
  echo "{$prefix}_ohm_tap_on = $&zinc"
end
quit 0
.endc
.end
