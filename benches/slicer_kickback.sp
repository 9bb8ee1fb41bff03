rx_slicer kickback on the DQ pad and on rx_vref
.include header.spice
.include cells.spice

.param high={vdd} low=0
.csparam vdd_control={vdd}

* SUPPLY AND REFERENCE
* rx_vref has its own supply source so that its static current can be read
vdd vdd 0 {vdd}
vdd_reference vdd_reference 0 {vdd}
XV vref vdd_reference 0 rx_vref

* CLOCKS
* 4 GHz from 200 ohm with 15 ps edges; the even clock rises at the centre of bit 0 (1077.5 ps)
veven even_source 0 pulse(0 {vdd} 70p 15p 15p 110p 250p)
reven even_source clk_even 200
vodd odd_source 0 pulse({vdd} 0 70p 15p 15p 110p 250p)
rodd odd_source clk_odd 200

* DQ PAD
* 40 bits of PRBS7 at 8 Gb/s from 1 ns, full swing with 30 ps edges from 40 ohm, into the pad.
* With high = low the pad is held still and only the kickback moves it.
vdq dq_source 0 pwl(
+ 0 {high} 1875p {high} 1905p {low} 2625p {low} 2655p {high} 2750p {high} 2780p {low} 3375p {low} 3405p {high}
+ 3625p {high} 3655p {low} 4125p {low} 4155p {high} 4250p {high} 4280p {low} 4375p {low} 4405p {high} 4500p
+ {high} 4530p {low} 4875p {low} 4905p {high} 5375p {high} 5405p {low} 5625p {low} 5655p {high} 5750p {high}
+ 5780p {low})
rdq dq_source dq 40
cpad dq 0 250f

* SLICERS
* Even at +45 mV and odd at -45 mV, as in the read lane
Xeven dq vref clk_even q_even qb_even vdd 0 rx_slicer dvt=-0.04497
Xodd dq vref clk_odd q_odd qb_odd vdd 0 rx_slicer dvt=0.04503
cq_even q_even 0 1f
cqb_even qb_even 0 1f
cq_odd q_odd 0 1f
cqb_odd qb_odd 0 1f

.control
set noaskquit
let failed = 0
let vref_high = 0
let vref_low = 0
let vref_mean = 0
let dq_high = 0
let dq_low = 0
let vref_kick_pattern_mv = 0
let vref_shift_pattern_mv = 0
let vref_kick_still_mv = 0
let dq_kick_mv = 0
let still = 0
let vref_static_ua = 0

* STATIC CURRENT
op
let vref_static_ua = -i(vdd_reference) * 1e6
destroy all

* PATTERN
tran 0.5p 7n
meas tran vref_high max v(vref) from=1n to=7n > /dev/null
meas tran vref_low min v(vref) from=1n to=7n > /dev/null
meas tran vref_mean avg v(vref) from=1n to=7n > /dev/null
let vref_kick_pattern_mv = (vref_high - vref_low) * 1000
let vref_shift_pattern_mv = (vref_mean - vdd_control / 2) * 1000
destroy all

* PAD HELD AT VDDQ/2 + 100 MV
let still = vdd_control / 2 + 0.1
alterparam high = $&still
alterparam low = $&still
let vref_high = 0
let vref_low = 0
reset
tran 0.5p 3n
meas tran dq_high max v(dq) from=1n to=3n > /dev/null
meas tran dq_low min v(dq) from=1n to=3n > /dev/null
meas tran vref_high max v(vref) from=1n to=3n > /dev/null
meas tran vref_low min v(vref) from=1n to=3n > /dev/null
let dq_kick_mv = (dq_high - dq_low) * 1000
let vref_kick_still_mv = (vref_high - vref_low) * 1000
destroy all

echo vref_kick_pattern_mv = $&vref_kick_pattern_mv
echo vref_shift_pattern_mv = $&vref_shift_pattern_mv
echo vref_kick_still_mv = $&vref_kick_still_mv
echo dq_kick_mv = $&dq_kick_mv
echo vref_static_ua = $&vref_static_ua
if vref_kick_pattern_mv le 0 | dq_kick_mv le 0 | vref_kick_still_mv le 0 | vref_static_ua le 0
  echo error: no kickback seen, so the bench is not driving the slicers
  let failed = 1
end
if failed > 0
  quit 1
end
quit 0
.endc
.end
