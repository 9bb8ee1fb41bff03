tx_mux4 block bench, single ones and zeros then PRBS7 at 8 Gb/s
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}

* PHASES
Vph0 sph0 0 PULSE(0 {vdd} 291p 18p 18p 232p 500p)
Rph0 sph0 ph0 200
Vph1 sph1 0 PULSE(0 {vdd} 416p 18p 18p 232p 500p)
Rph1 sph1 ph1 200
Vph2 sph2 0 PULSE(0 {vdd} 541p 18p 18p 232p 500p)
Rph2 sph2 ph2 200
Vph3 sph3 0 PULSE(0 {vdd} 666p 18p 18p 232p 500p)
Rph3 sph3 ph3 200

* DATA
Vd0 sd0 0 PWL(0 0 1832.5p 0 1847.5p {vdd} 2332.5p {vdd} 2347.5p 0 6332.5p 0 6347.5p {vdd}
+ 9832.5p {vdd} 9847.5p 0 11332.5p 0 11347.5p {vdd} 11832.5p {vdd} 11847.5p 0 12332.5p 0
+ 12347.5p {vdd} 13332.5p {vdd} 13347.5p 0 14332.5p 0 14347.5p {vdd} 15832.5p {vdd} 15847.5p 0
+ 16332.5p 0 16347.5p {vdd} 16832.5p {vdd} 16847.5p 0 17332.5p 0 17347.5p {vdd} 17832.5p {vdd}
+ 17847.5p 0 18832.5p 0 18847.5p {vdd} 21332.5p {vdd} 21347.5p 0 21832.5p 0 21847.5p {vdd}
+ 22332.5p {vdd} 22347.5p 0 24332.5p 0 24347.5p {vdd} 25832.5p {vdd} 25847.5p 0)
Rd0 sd0 d0 200
Vd1 sd1 0 PWL(0 0 2832.5p 0 2847.5p {vdd} 3332.5p {vdd} 3347.5p 0 5832.5p 0 5847.5p {vdd}
+ 6832.5p {vdd} 6847.5p 0 7332.5p 0 7347.5p {vdd} 9832.5p {vdd} 9847.5p 0 11332.5p 0 11347.5p {vdd}
+ 11832.5p {vdd} 11847.5p 0 12832.5p 0 12847.5p {vdd} 13332.5p {vdd} 13347.5p 0 14332.5p 0
+ 14347.5p {vdd} 15332.5p {vdd} 15347.5p 0 15832.5p 0 15847.5p {vdd} 16832.5p {vdd} 16847.5p 0
+ 17332.5p 0 17347.5p {vdd} 17832.5p {vdd} 17847.5p 0 18332.5p 0 18347.5p {vdd} 19332.5p {vdd}
+ 19347.5p 0 19832.5p 0 19847.5p {vdd} 21832.5p {vdd} 21847.5p 0 22332.5p 0 22347.5p {vdd}
+ 23332.5p {vdd} 23347.5p 0 24832.5p 0 24847.5p {vdd} 25832.5p {vdd} 25847.5p 0)
Rd1 sd1 d1 200
Vd2 sd2 0 PWL(0 0 4082.5p 0 4097.5p {vdd} 4582.5p {vdd} 4597.5p 0 6082.5p 0 6097.5p {vdd}
+ 8082.5p {vdd} 8097.5p 0 8582.5p 0 8597.5p {vdd} 10082.5p {vdd} 10097.5p 0 10582.5p 0 10597.5p {vdd}
+ 11082.5p {vdd} 11097.5p 0 12082.5p 0 12097.5p {vdd} 12582.5p {vdd} 12597.5p 0 13082.5p 0
+ 13097.5p {vdd} 14582.5p {vdd} 14597.5p 0 15082.5p 0 15097.5p {vdd} 16582.5p {vdd} 16597.5p 0
+ 17582.5p 0 17597.5p {vdd} 18582.5p {vdd} 18597.5p 0 19582.5p 0 19597.5p {vdd} 20082.5p {vdd}
+ 20097.5p 0 20582.5p 0 20597.5p {vdd} 21082.5p {vdd} 21097.5p 0 21582.5p 0 21597.5p {vdd}
+ 22082.5p {vdd} 22097.5p 0 22582.5p 0 22597.5p {vdd} 26082.5p {vdd} 26097.5p 0)
Rd2 sd2 d2 200
Vd3 sd3 0 PWL(0 0 5082.5p 0 5097.5p {vdd} 5582.5p {vdd} 5597.5p 0 6082.5p 0 6097.5p {vdd}
+ 9082.5p {vdd} 9097.5p 0 9582.5p 0 9597.5p {vdd} 10082.5p {vdd} 10097.5p 0 13082.5p 0 13097.5p {vdd}
+ 13582.5p {vdd} 13597.5p 0 16082.5p 0 16097.5p {vdd} 17082.5p {vdd} 17097.5p 0 19082.5p 0
+ 19097.5p {vdd} 19582.5p {vdd} 19597.5p 0 20082.5p 0 20097.5p {vdd} 20582.5p {vdd} 20597.5p 0
+ 22082.5p 0 22097.5p {vdd} 24082.5p {vdd} 24097.5p 0 25082.5p 0 25097.5p {vdd} 25582.5p {vdd}
+ 25597.5p 0)
Rd3 sd3 d3 200

Xdut d0 d1 d2 d3 ph0 ph1 ph2 ph3 out vdd 0 tx_mux4

* PREDRIVER INPUT STAND-IN
Nsn pdo out 0 0 nmos_lvt l=20n nfin=6
Nsp pdo out vdd vdd pmos_lvt l=20n nfin=8
Cpdo pdo 0 2f

.tran 1p 27050p

.control
run
meas tran vsup avg v(vdd) from=0 to=1n
let vh = vsup / 2
let t0 = 300e-12
let ui = 125e-12

* CLOCK TO OUT, SINGLE ONES
* out rises when ph(w+2) falls and falls when ph(w+1) rises, for the window w that carries the one
let missing = 0
let tr0 = -1
let tf0 = -1
meas tran tr0 trig v(ph0) val=vh fall=1 td=2010p targ v(out) val=vh rise=1 td=2010p
meas tran tf0 trig v(ph3) val=vh rise=1 td=2135p targ v(out) val=vh fall=1 td=2135p
let tr1 = -1
let tf1 = -1
meas tran tr1 trig v(ph1) val=vh fall=1 td=3135p targ v(out) val=vh rise=1 td=3135p
meas tran tf1 trig v(ph0) val=vh rise=1 td=3260p targ v(out) val=vh fall=1 td=3260p
let tr2 = -1
let tf2 = -1
meas tran tr2 trig v(ph2) val=vh fall=1 td=4260p targ v(out) val=vh rise=1 td=4260p
meas tran tf2 trig v(ph1) val=vh rise=1 td=4385p targ v(out) val=vh fall=1 td=4385p
let tr3 = -1
let tf3 = -1
meas tran tr3 trig v(ph3) val=vh fall=1 td=5385p targ v(out) val=vh rise=1 td=5385p
meas tran tf3 trig v(ph2) val=vh rise=1 td=5510p targ v(out) val=vh fall=1 td=5510p
if tr0 lt 0 or tf0 lt 0
  let missing = missing + 1
end
if tr1 lt 0 or tf1 lt 0
  let missing = missing + 1
end
if tr2 lt 0 or tf2 lt 0
  let missing = missing + 1
end
if tr3 lt 0 or tf3 lt 0
  let missing = missing + 1
end
let rise = vector(4)
let fall = vector(4)
let rise[0] = tr0
let fall[0] = tf0
let rise[1] = tr1
let fall[1] = tf1
let rise[2] = tr2
let fall[2] = tf2
let rise[3] = tr3
let fall[3] = tf3
let tco = (mean(rise) + mean(fall)) / 2

* BIT ORDER
compose expect values 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 0
let errors = 0
let i = 0
repeat 198
  let ts = t0 + (i + 14) * ui + tco + ui / 2
  let vs = -1
  meas tran vs find v(out) at=$&ts
  if vs lt -0.5
    let missing = missing + 1
  end
  if (vs gt vh) ne expect[i]
    let errors = errors + 1
  end
  let i = i + 1
end

* EDGE SPREAD
let offset = vector(79)
let n = 1
let tstart = t0 + 14 * ui + tco + ui / 2
repeat 79
  let tc = -1
  meas tran tc when v(out)=vh cross=$&n td=$&tstart
  if tc lt 0
    let missing = missing + 1
  end
  let offset[n - 1] = tc - t0 - ui * floor((tc - t0) / ui)
  let n = n + 1
end

echo mux_bits_checked = 198
echo mux_bit_errors = $&errors
echo mux_missing_measures = $&missing
* figures only from a run in which every measure succeeded
if missing eq 0
  let tco_max = max(vecmax(rise), vecmax(fall)) * 1e12
  let tco_min = min(vecmin(rise), vecmin(fall)) * 1e12
  let spread = (vecmax(offset) - vecmin(offset)) * 1e12
  echo mux_tco_max_ps = $&tco_max
  echo mux_tco_min_ps = $&tco_min
  echo mux_edge_spread_ps = $&spread
end
.endc
.end
