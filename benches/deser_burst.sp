rx_deser2 with two rx_slicer and rx_vref: two bursts of 32 bits with a gap
.include header.spice
.include cells.spice

* TIMING
* ui is 125 ps at full rate and 250 ps at half rate. The delayed strobe toggles at every bit
* centre and reaches dqs_d delay after the pad. The gate opens 2 UI before the first strobe edge at
* the pad and shuts with the last one, the earliest a trained gate can shut, so every edge of the
* burst's last delay reaches the deserialiser with the gate already shut. The second burst follows
* after 1.2 ns and a 4 UI static preamble.
* Cases: ui=125p with delay=100p and 550p, ui=250p with delay=100p and 1.2n (code 127 at ss is
* about 1.1 ns at half rate).
.param ui=125p delay=100p tb1=2n
.param tb2={tb1+36*ui+1.2n} tstop={tb2+32*ui+1.5n}
.param open1={tb1-1.5*ui-delay} shut1={tb1+31.5*ui-delay}
.param open2={tb2-1.5*ui-delay} shut2={tb2+31.5*ui-delay}
.param lo={vdd/2-0.25} hi={vdd/2+0.25}
.csparam tstop_control={tstop}
.csparam vdd_control={vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
XV vref vdd 0 rx_vref

* DQ
* 500 mV eye around VDDQ/2 from 40 ohm with 30 ps edges into the 250 fF pad
vdq dq_source 0 pwl(
+ 0 {lo} {tb1+0*ui} {lo} {tb1+0*ui+30p} {hi} {tb1+7*ui} {hi} {tb1+7*ui+30p} {lo} {tb1+13*ui} {lo}
+ {tb1+13*ui+30p} {hi} {tb1+14*ui} {hi} {tb1+14*ui+30p} {lo} {tb1+19*ui} {lo} {tb1+19*ui+30p} {hi}
+ {tb1+21*ui} {hi} {tb1+21*ui+30p} {lo} {tb1+25*ui} {lo} {tb1+25*ui+30p} {hi} {tb1+26*ui} {hi}
+ {tb1+26*ui+30p} {lo} {tb1+27*ui} {lo} {tb1+27*ui+30p} {hi} {tb1+28*ui} {hi} {tb1+28*ui+30p} {lo}
+ {tb1+31*ui} {lo} {tb1+31*ui+30p} {hi} {tb1+32*ui} {hi} {tb1+32*ui+30p} {lo} {tb2+1*ui} {lo}
+ {tb2+1*ui+30p} {hi} {tb2+2*ui} {hi} {tb2+2*ui+30p} {lo} {tb2+3*ui} {lo} {tb2+3*ui+30p} {hi}
+ {tb2+5*ui} {hi} {tb2+5*ui+30p} {lo} {tb2+7*ui} {lo} {tb2+7*ui+30p} {hi} {tb2+10*ui} {hi}
+ {tb2+10*ui+30p} {lo} {tb2+11*ui} {lo} {tb2+11*ui+30p} {hi} {tb2+12*ui} {hi} {tb2+12*ui+30p} {lo}
+ {tb2+13*ui} {lo} {tb2+13*ui+30p} {hi} {tb2+14*ui} {hi} {tb2+14*ui+30p} {lo} {tb2+16*ui} {lo}
+ {tb2+16*ui+30p} {hi} {tb2+21*ui} {hi} {tb2+21*ui+30p} {lo} {tb2+22*ui} {lo} {tb2+22*ui+30p} {hi}
+ {tb2+23*ui} {hi} {tb2+23*ui+30p} {lo} {tb2+27*ui} {lo} {tb2+27*ui+30p} {hi} {tb2+30*ui} {hi}
+ {tb2+30*ui+30p} {lo})
rdq dq_source dq 40
cpad dq 0 250f

* DELAYED STROBE AND GATE
* Stand-ins for rx_delay_line's outputs and for the gate signal: 15 ps edges from 200 ohm
vstrobe strobe_source 0 pwl(
+ 0 0 {tb1+0*ui+ui/2-7.5p} 0 {tb1+0*ui+ui/2+7.5p} {vdd} {tb1+1*ui+ui/2-7.5p} {vdd}
+ {tb1+1*ui+ui/2+7.5p} 0 {tb1+2*ui+ui/2-7.5p} 0 {tb1+2*ui+ui/2+7.5p} {vdd} {tb1+3*ui+ui/2-7.5p}
+ {vdd} {tb1+3*ui+ui/2+7.5p} 0 {tb1+4*ui+ui/2-7.5p} 0 {tb1+4*ui+ui/2+7.5p} {vdd}
+ {tb1+5*ui+ui/2-7.5p} {vdd} {tb1+5*ui+ui/2+7.5p} 0 {tb1+6*ui+ui/2-7.5p} 0 {tb1+6*ui+ui/2+7.5p}
+ {vdd} {tb1+7*ui+ui/2-7.5p} {vdd} {tb1+7*ui+ui/2+7.5p} 0 {tb1+8*ui+ui/2-7.5p} 0
+ {tb1+8*ui+ui/2+7.5p} {vdd} {tb1+9*ui+ui/2-7.5p} {vdd} {tb1+9*ui+ui/2+7.5p} 0
+ {tb1+10*ui+ui/2-7.5p} 0 {tb1+10*ui+ui/2+7.5p} {vdd} {tb1+11*ui+ui/2-7.5p} {vdd}
+ {tb1+11*ui+ui/2+7.5p} 0 {tb1+12*ui+ui/2-7.5p} 0 {tb1+12*ui+ui/2+7.5p} {vdd}
+ {tb1+13*ui+ui/2-7.5p} {vdd} {tb1+13*ui+ui/2+7.5p} 0 {tb1+14*ui+ui/2-7.5p} 0
+ {tb1+14*ui+ui/2+7.5p} {vdd} {tb1+15*ui+ui/2-7.5p} {vdd} {tb1+15*ui+ui/2+7.5p} 0
+ {tb1+16*ui+ui/2-7.5p} 0 {tb1+16*ui+ui/2+7.5p} {vdd} {tb1+17*ui+ui/2-7.5p} {vdd}
+ {tb1+17*ui+ui/2+7.5p} 0 {tb1+18*ui+ui/2-7.5p} 0 {tb1+18*ui+ui/2+7.5p} {vdd}
+ {tb1+19*ui+ui/2-7.5p} {vdd} {tb1+19*ui+ui/2+7.5p} 0 {tb1+20*ui+ui/2-7.5p} 0
+ {tb1+20*ui+ui/2+7.5p} {vdd} {tb1+21*ui+ui/2-7.5p} {vdd} {tb1+21*ui+ui/2+7.5p} 0
+ {tb1+22*ui+ui/2-7.5p} 0 {tb1+22*ui+ui/2+7.5p} {vdd} {tb1+23*ui+ui/2-7.5p} {vdd}
+ {tb1+23*ui+ui/2+7.5p} 0 {tb1+24*ui+ui/2-7.5p} 0 {tb1+24*ui+ui/2+7.5p} {vdd}
+ {tb1+25*ui+ui/2-7.5p} {vdd} {tb1+25*ui+ui/2+7.5p} 0 {tb1+26*ui+ui/2-7.5p} 0
+ {tb1+26*ui+ui/2+7.5p} {vdd} {tb1+27*ui+ui/2-7.5p} {vdd} {tb1+27*ui+ui/2+7.5p} 0
+ {tb1+28*ui+ui/2-7.5p} 0 {tb1+28*ui+ui/2+7.5p} {vdd} {tb1+29*ui+ui/2-7.5p} {vdd}
+ {tb1+29*ui+ui/2+7.5p} 0 {tb1+30*ui+ui/2-7.5p} 0 {tb1+30*ui+ui/2+7.5p} {vdd}
+ {tb1+31*ui+ui/2-7.5p} {vdd} {tb1+31*ui+ui/2+7.5p} 0 {tb2+0*ui+ui/2-7.5p} 0 {tb2+0*ui+ui/2+7.5p}
+ {vdd} {tb2+1*ui+ui/2-7.5p} {vdd} {tb2+1*ui+ui/2+7.5p} 0 {tb2+2*ui+ui/2-7.5p} 0
+ {tb2+2*ui+ui/2+7.5p} {vdd} {tb2+3*ui+ui/2-7.5p} {vdd} {tb2+3*ui+ui/2+7.5p} 0
+ {tb2+4*ui+ui/2-7.5p} 0 {tb2+4*ui+ui/2+7.5p} {vdd} {tb2+5*ui+ui/2-7.5p} {vdd}
+ {tb2+5*ui+ui/2+7.5p} 0 {tb2+6*ui+ui/2-7.5p} 0 {tb2+6*ui+ui/2+7.5p} {vdd} {tb2+7*ui+ui/2-7.5p}
+ {vdd} {tb2+7*ui+ui/2+7.5p} 0 {tb2+8*ui+ui/2-7.5p} 0 {tb2+8*ui+ui/2+7.5p} {vdd}
+ {tb2+9*ui+ui/2-7.5p} {vdd} {tb2+9*ui+ui/2+7.5p} 0 {tb2+10*ui+ui/2-7.5p} 0 {tb2+10*ui+ui/2+7.5p}
+ {vdd} {tb2+11*ui+ui/2-7.5p} {vdd} {tb2+11*ui+ui/2+7.5p} 0 {tb2+12*ui+ui/2-7.5p} 0
+ {tb2+12*ui+ui/2+7.5p} {vdd} {tb2+13*ui+ui/2-7.5p} {vdd} {tb2+13*ui+ui/2+7.5p} 0
+ {tb2+14*ui+ui/2-7.5p} 0 {tb2+14*ui+ui/2+7.5p} {vdd} {tb2+15*ui+ui/2-7.5p} {vdd}
+ {tb2+15*ui+ui/2+7.5p} 0 {tb2+16*ui+ui/2-7.5p} 0 {tb2+16*ui+ui/2+7.5p} {vdd}
+ {tb2+17*ui+ui/2-7.5p} {vdd} {tb2+17*ui+ui/2+7.5p} 0 {tb2+18*ui+ui/2-7.5p} 0
+ {tb2+18*ui+ui/2+7.5p} {vdd} {tb2+19*ui+ui/2-7.5p} {vdd} {tb2+19*ui+ui/2+7.5p} 0
+ {tb2+20*ui+ui/2-7.5p} 0 {tb2+20*ui+ui/2+7.5p} {vdd} {tb2+21*ui+ui/2-7.5p} {vdd}
+ {tb2+21*ui+ui/2+7.5p} 0 {tb2+22*ui+ui/2-7.5p} 0 {tb2+22*ui+ui/2+7.5p} {vdd}
+ {tb2+23*ui+ui/2-7.5p} {vdd} {tb2+23*ui+ui/2+7.5p} 0 {tb2+24*ui+ui/2-7.5p} 0
+ {tb2+24*ui+ui/2+7.5p} {vdd} {tb2+25*ui+ui/2-7.5p} {vdd} {tb2+25*ui+ui/2+7.5p} 0
+ {tb2+26*ui+ui/2-7.5p} 0 {tb2+26*ui+ui/2+7.5p} {vdd} {tb2+27*ui+ui/2-7.5p} {vdd}
+ {tb2+27*ui+ui/2+7.5p} 0 {tb2+28*ui+ui/2-7.5p} 0 {tb2+28*ui+ui/2+7.5p} {vdd}
+ {tb2+29*ui+ui/2-7.5p} {vdd} {tb2+29*ui+ui/2+7.5p} 0 {tb2+30*ui+ui/2-7.5p} 0
+ {tb2+30*ui+ui/2+7.5p} {vdd} {tb2+31*ui+ui/2-7.5p} {vdd} {tb2+31*ui+ui/2+7.5p} 0)
vstrobe_b strobe_b_source 0 pwl(
+ 0 {vdd} {tb1+0*ui+ui/2-7.5p} {vdd} {tb1+0*ui+ui/2+7.5p} 0 {tb1+1*ui+ui/2-7.5p} 0
+ {tb1+1*ui+ui/2+7.5p} {vdd} {tb1+2*ui+ui/2-7.5p} {vdd} {tb1+2*ui+ui/2+7.5p} 0
+ {tb1+3*ui+ui/2-7.5p} 0 {tb1+3*ui+ui/2+7.5p} {vdd} {tb1+4*ui+ui/2-7.5p} {vdd}
+ {tb1+4*ui+ui/2+7.5p} 0 {tb1+5*ui+ui/2-7.5p} 0 {tb1+5*ui+ui/2+7.5p} {vdd} {tb1+6*ui+ui/2-7.5p}
+ {vdd} {tb1+6*ui+ui/2+7.5p} 0 {tb1+7*ui+ui/2-7.5p} 0 {tb1+7*ui+ui/2+7.5p} {vdd}
+ {tb1+8*ui+ui/2-7.5p} {vdd} {tb1+8*ui+ui/2+7.5p} 0 {tb1+9*ui+ui/2-7.5p} 0 {tb1+9*ui+ui/2+7.5p}
+ {vdd} {tb1+10*ui+ui/2-7.5p} {vdd} {tb1+10*ui+ui/2+7.5p} 0 {tb1+11*ui+ui/2-7.5p} 0
+ {tb1+11*ui+ui/2+7.5p} {vdd} {tb1+12*ui+ui/2-7.5p} {vdd} {tb1+12*ui+ui/2+7.5p} 0
+ {tb1+13*ui+ui/2-7.5p} 0 {tb1+13*ui+ui/2+7.5p} {vdd} {tb1+14*ui+ui/2-7.5p} {vdd}
+ {tb1+14*ui+ui/2+7.5p} 0 {tb1+15*ui+ui/2-7.5p} 0 {tb1+15*ui+ui/2+7.5p} {vdd}
+ {tb1+16*ui+ui/2-7.5p} {vdd} {tb1+16*ui+ui/2+7.5p} 0 {tb1+17*ui+ui/2-7.5p} 0
+ {tb1+17*ui+ui/2+7.5p} {vdd} {tb1+18*ui+ui/2-7.5p} {vdd} {tb1+18*ui+ui/2+7.5p} 0
+ {tb1+19*ui+ui/2-7.5p} 0 {tb1+19*ui+ui/2+7.5p} {vdd} {tb1+20*ui+ui/2-7.5p} {vdd}
+ {tb1+20*ui+ui/2+7.5p} 0 {tb1+21*ui+ui/2-7.5p} 0 {tb1+21*ui+ui/2+7.5p} {vdd}
+ {tb1+22*ui+ui/2-7.5p} {vdd} {tb1+22*ui+ui/2+7.5p} 0 {tb1+23*ui+ui/2-7.5p} 0
+ {tb1+23*ui+ui/2+7.5p} {vdd} {tb1+24*ui+ui/2-7.5p} {vdd} {tb1+24*ui+ui/2+7.5p} 0
+ {tb1+25*ui+ui/2-7.5p} 0 {tb1+25*ui+ui/2+7.5p} {vdd} {tb1+26*ui+ui/2-7.5p} {vdd}
+ {tb1+26*ui+ui/2+7.5p} 0 {tb1+27*ui+ui/2-7.5p} 0 {tb1+27*ui+ui/2+7.5p} {vdd}
+ {tb1+28*ui+ui/2-7.5p} {vdd} {tb1+28*ui+ui/2+7.5p} 0 {tb1+29*ui+ui/2-7.5p} 0
+ {tb1+29*ui+ui/2+7.5p} {vdd} {tb1+30*ui+ui/2-7.5p} {vdd} {tb1+30*ui+ui/2+7.5p} 0
+ {tb1+31*ui+ui/2-7.5p} 0 {tb1+31*ui+ui/2+7.5p} {vdd} {tb2+0*ui+ui/2-7.5p} {vdd}
+ {tb2+0*ui+ui/2+7.5p} 0 {tb2+1*ui+ui/2-7.5p} 0 {tb2+1*ui+ui/2+7.5p} {vdd} {tb2+2*ui+ui/2-7.5p}
+ {vdd} {tb2+2*ui+ui/2+7.5p} 0 {tb2+3*ui+ui/2-7.5p} 0 {tb2+3*ui+ui/2+7.5p} {vdd}
+ {tb2+4*ui+ui/2-7.5p} {vdd} {tb2+4*ui+ui/2+7.5p} 0 {tb2+5*ui+ui/2-7.5p} 0 {tb2+5*ui+ui/2+7.5p}
+ {vdd} {tb2+6*ui+ui/2-7.5p} {vdd} {tb2+6*ui+ui/2+7.5p} 0 {tb2+7*ui+ui/2-7.5p} 0
+ {tb2+7*ui+ui/2+7.5p} {vdd} {tb2+8*ui+ui/2-7.5p} {vdd} {tb2+8*ui+ui/2+7.5p} 0
+ {tb2+9*ui+ui/2-7.5p} 0 {tb2+9*ui+ui/2+7.5p} {vdd} {tb2+10*ui+ui/2-7.5p} {vdd}
+ {tb2+10*ui+ui/2+7.5p} 0 {tb2+11*ui+ui/2-7.5p} 0 {tb2+11*ui+ui/2+7.5p} {vdd}
+ {tb2+12*ui+ui/2-7.5p} {vdd} {tb2+12*ui+ui/2+7.5p} 0 {tb2+13*ui+ui/2-7.5p} 0
+ {tb2+13*ui+ui/2+7.5p} {vdd} {tb2+14*ui+ui/2-7.5p} {vdd} {tb2+14*ui+ui/2+7.5p} 0
+ {tb2+15*ui+ui/2-7.5p} 0 {tb2+15*ui+ui/2+7.5p} {vdd} {tb2+16*ui+ui/2-7.5p} {vdd}
+ {tb2+16*ui+ui/2+7.5p} 0 {tb2+17*ui+ui/2-7.5p} 0 {tb2+17*ui+ui/2+7.5p} {vdd}
+ {tb2+18*ui+ui/2-7.5p} {vdd} {tb2+18*ui+ui/2+7.5p} 0 {tb2+19*ui+ui/2-7.5p} 0
+ {tb2+19*ui+ui/2+7.5p} {vdd} {tb2+20*ui+ui/2-7.5p} {vdd} {tb2+20*ui+ui/2+7.5p} 0
+ {tb2+21*ui+ui/2-7.5p} 0 {tb2+21*ui+ui/2+7.5p} {vdd} {tb2+22*ui+ui/2-7.5p} {vdd}
+ {tb2+22*ui+ui/2+7.5p} 0 {tb2+23*ui+ui/2-7.5p} 0 {tb2+23*ui+ui/2+7.5p} {vdd}
+ {tb2+24*ui+ui/2-7.5p} {vdd} {tb2+24*ui+ui/2+7.5p} 0 {tb2+25*ui+ui/2-7.5p} 0
+ {tb2+25*ui+ui/2+7.5p} {vdd} {tb2+26*ui+ui/2-7.5p} {vdd} {tb2+26*ui+ui/2+7.5p} 0
+ {tb2+27*ui+ui/2-7.5p} 0 {tb2+27*ui+ui/2+7.5p} {vdd} {tb2+28*ui+ui/2-7.5p} {vdd}
+ {tb2+28*ui+ui/2+7.5p} 0 {tb2+29*ui+ui/2-7.5p} 0 {tb2+29*ui+ui/2+7.5p} {vdd}
+ {tb2+30*ui+ui/2-7.5p} {vdd} {tb2+30*ui+ui/2+7.5p} 0 {tb2+31*ui+ui/2-7.5p} 0
+ {tb2+31*ui+ui/2+7.5p} {vdd})
rstrobe strobe_source dqs_d 200
rstrobe_b strobe_b_source dqs_db 200
vgate gate_source 0 pwl(
+ 0 0 {open1-15p} 0 {open1+15p} {vdd} {shut1-15p} {vdd} {shut1+15p} 0
+ {open2-15p} 0 {open2+15p} {vdd} {shut2-15p} {vdd} {shut2+15p} 0)
rgate gate_source gate 200

* SLICERS AND DESERIALISER
* Even slicer at +45 mV and odd slicer at -45 mV of offset
Xeven dq vref dqs_d q_even q_even_b vdd 0 rx_slicer dvt=-0.04497
Xodd dq vref dqs_db q_odd q_odd_b vdd 0 rx_slicer dvt=0.04503
Xdeser dqs_d dqs_db gate q_even q_odd r0 r1 r2 r3 clk_rd vdd 0 rx_deser2

* LOAD
* A read FIFO flop input on each output, and its clock
cr0 r0 0 0.5f
cr1 r1 0 0.5f
cr2 r2 0 0.5f
cr3 r3 0 0.5f
cclk_rd clk_rd 0 2f

.control
set noaskquit

* BITS SENT
* PRBS7 bits 0 to 31 in the first burst and 40 to 71 in the second
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
let failed = 0
let errors = 0
let checked = 0
let half_vdd = vdd_control / 2
let nibbles = length(expected) / 4
let t_rd = 0
let t_strobe = 0
let t_cross = 0
let value = 0
let bit = 0
let changed = 0
let latest = 0
let earliest = 0
let t_gate = 0
let t_reset = 0
let t_last = 0
let t_first = 0
let t_open = 0
let reset_gap = 0
let t_extra = 0
let strobe_to_clk_rd = vector(nibbles)
let strobe_to_r_max = 0
let strobe_to_r_min = 1
let setup_min = 1
let hold_min = 1
let moved = 0
let t_clk_reg = 0
let t_slice = 0
let odd_margin = 1
let even_hold = 1
let update = vector(nibbles)
let reset_timer = vector(2)
let burst_bits = vector(2) * 0
let burst = 0
let reset_release = vector(2)
let release_margin = vector(2)

tran 0.5p $&tstop_control

* BITS
* r0 to r3 are read at each rising edge of clk_rd and compared with the bits sent
let k = 0
while k < nibbles
  let t_rd = -1
  let count = k + 1
  meas tran t_rd when v(clk_rd)=$&half_vdd rise=$&count > /dev/null
  if t_rd < 0
    echo error: clk_rd has only $&k rising edges
    let failed = 1
    break
  end
  let i = 0
  while i < 4
    let index = 4 * k + i
    let value = -1
    if i eq 0
      meas tran value find v(r0) at=$&t_rd > /dev/null
    end
    if i eq 1
      meas tran value find v(r1) at=$&t_rd > /dev/null
    end
    if i eq 2
      meas tran value find v(r2) at=$&t_rd > /dev/null
    end
    if i eq 3
      meas tran value find v(r3) at=$&t_rd > /dev/null
    end
    if value lt 0
      echo error: nibble $&k bit $&i could not be read
      let failed = 1
    end
    let bit = value gt half_vdd
    let burst = k ge nibbles / 2
    if bit ne expected[index]
      let errors = errors + 1
      echo error: nibble $&k bit $&i read $&bit
    else
      let burst_bits[burst] = burst_bits[burst] + 1
    end
    let checked = checked + 1
    let i = i + 1
  end
  let update[k] = t_rd
  let k = k + 1
end
let t_extra = -1
meas tran t_extra when v(clk_rd)=$&half_vdd rise=last > /dev/null
if t_extra > update[nibbles - 1] + 1e-12
  echo error: clk_rd has more rising edges than nibbles
  let failed = 1
end

* TIMING
* The strobe edge of a nibble is the falling edge of dqs_d that slices r3. Setup and hold are taken
* at clk_rd against the latest r transition of this nibble and the earliest of the next. The first
* nibble is skipped here because the register's state before it is not known.
let k = 0
while k < nibbles
  let count = 2 * k + 2
  let t_strobe = -1
  meas tran t_strobe when v(dqs_d)=$&half_vdd fall=$&count > /dev/null
  let t_rd = update[k]
  if t_strobe < 0 | t_strobe > t_rd
    echo error: no strobe edge before clk_rd of nibble $&k
    let failed = 1
  end
  let strobe_to_clk_rd[k] = t_rd - t_strobe
  let latest = t_strobe
  let earliest = tstop_control
  let moved = 0
  let i = 0
  while i < 4
    let index = 4 * k + i
    let changed = 0
    if k > 0
      let changed = expected[index] ne expected[index - 4]
    end
    if changed
      let t_cross = -1
      if i eq 0
        meas tran t_cross when v(r0)=$&half_vdd cross=1 td=$&t_strobe > /dev/null
      end
      if i eq 1
        meas tran t_cross when v(r1)=$&half_vdd cross=1 td=$&t_strobe > /dev/null
      end
      if i eq 2
        meas tran t_cross when v(r2)=$&half_vdd cross=1 td=$&t_strobe > /dev/null
      end
      if i eq 3
        meas tran t_cross when v(r3)=$&half_vdd cross=1 td=$&t_strobe > /dev/null
      end
      if t_cross < t_strobe | t_cross > t_rd
        echo error: nibble $&k bit $&i did not change between its strobe edge and clk_rd
        let failed = 1
      end
      if t_cross > latest
        let latest = t_cross
      end
      let moved = 1
    end
    if k < nibbles - 1
      let index = 4 * (k + 1) + i
      if expected[index] ne expected[index - 4]
        let t_cross = -1
        if i eq 0
          meas tran t_cross when v(r0)=$&half_vdd cross=1 td=$&t_rd > /dev/null
        end
        if i eq 1
          meas tran t_cross when v(r1)=$&half_vdd cross=1 td=$&t_rd > /dev/null
        end
        if i eq 2
          meas tran t_cross when v(r2)=$&half_vdd cross=1 td=$&t_rd > /dev/null
        end
        if i eq 3
          meas tran t_cross when v(r3)=$&half_vdd cross=1 td=$&t_rd > /dev/null
        end
        if t_cross > 0 & t_cross < earliest
          let earliest = t_cross
        end
      end
    end
    let i = i + 1
  end
  if moved
    if latest - t_strobe > strobe_to_r_max
      let strobe_to_r_max = latest - t_strobe
    end
    if latest - t_strobe < strobe_to_r_min
      let strobe_to_r_min = latest - t_strobe
    end
    if t_rd - latest < setup_min
      let setup_min = t_rd - latest
    end
  end
  if earliest - t_rd < hold_min
    let hold_min = earliest - t_rd
  end

  * r3 must come from the new odd bit and r2 must be taken before the next even bit replaces it
  let t_clk_reg = -1
  meas tran t_clk_reg when v(xdeser.clk_reg)=$&half_vdd rise=1 td=$&t_strobe > /dev/null
  let index = 4 * k + 3
  if expected[index] ne expected[index - 2]
    let t_slice = -1
    meas tran t_slice when v(q_odd)=$&half_vdd cross=1 td=$&t_strobe > /dev/null
    if t_clk_reg - t_slice < odd_margin
      let odd_margin = t_clk_reg - t_slice
    end
  end
  let index = 4 * k + 4
  if k < nibbles - 1
    if expected[index] ne expected[index - 2]
      let t_slice = -1
      meas tran t_slice when v(q_even)=$&half_vdd cross=1 td=$&t_strobe > /dev/null
      if t_slice - t_clk_reg < even_hold
        let even_hold = t_slice - t_clk_reg
      end
    end
  end
  let k = k + 1
end

* RESET
* After each burst the reset must rise later than the last falling edge of dqs_d and, between the
* bursts, before the gate opens again. It must fall before the burst's first rising edge of dqs_d.
let k = 0
while k < 2
  let count = 16 * (k + 1)
  let t_last = -1
  let t_gate = -1
  let t_reset = -1
  meas tran t_last when v(dqs_d)=$&half_vdd fall=$&count > /dev/null
  let count = k + 1
  meas tran t_gate when v(gate)=$&half_vdd fall=$&count > /dev/null
  meas tran t_reset when v(xdeser.rst)=$&half_vdd rise=1 td=$&t_gate > /dev/null
  let t_open = tstop_control
  if k eq 0
    meas tran t_open when v(gate)=$&half_vdd rise=2 > /dev/null
    let reset_gap = t_open - t_reset
  end
  let reset_timer[k] = t_reset - t_last
  if t_last < 0 | t_gate < 0 | t_reset < t_gate | t_reset > t_open
    echo error: the divider was not reset after burst $&count
    let failed = 1
  end
  if t_reset > 0 & t_reset < t_last
    echo error: the divider was reset before the last strobe edge of burst $&count
    let failed = 1
  end

  let count = 16 * k + 1
  let t_first = -1
  let t_gate = -1
  let t_reset = -1
  meas tran t_first when v(dqs_d)=$&half_vdd rise=$&count > /dev/null
  let count = k + 1
  meas tran t_gate when v(gate)=$&half_vdd rise=$&count > /dev/null
  meas tran t_reset when v(xdeser.rst)=$&half_vdd fall=1 td=$&t_gate > /dev/null
  let reset_release[k] = t_reset - t_gate
  let release_margin[k] = t_first - t_reset
  if t_gate < 0 | t_reset < t_gate | t_reset > t_first
    echo error: the divider reset did not release before burst $&count
    let failed = 1
  end
  let k = k + 1
end

* RESULTS
let strobe_to_clk_rd_max_ps = vecmax(strobe_to_clk_rd) * 1e12
let strobe_to_clk_rd_min_ps = vecmin(strobe_to_clk_rd) * 1e12
let strobe_to_r_max_ps = strobe_to_r_max * 1e12
let strobe_to_r_min_ps = strobe_to_r_min * 1e12
let setup_min_ps = setup_min * 1e12
let hold_min_ps = hold_min * 1e12
let odd_margin_ps = odd_margin * 1e12
let even_hold_ps = even_hold * 1e12
let burst1_bits = burst_bits[0]
let burst2_bits = burst_bits[1]
let reset_timer_min_ps = vecmin(reset_timer) * 1e12
let reset_timer_max_ps = vecmax(reset_timer) * 1e12
let reset_gap_ps = reset_gap * 1e12
let reset_release_ps = vecmax(reset_release) * 1e12
let release_margin_ps = vecmin(release_margin) * 1e12
echo read_bits = $&checked
echo read_errors = $&errors
echo burst1_bits = $&burst1_bits
echo burst2_bits = $&burst2_bits
echo strobe_to_clk_rd_max_ps = $&strobe_to_clk_rd_max_ps
echo strobe_to_clk_rd_min_ps = $&strobe_to_clk_rd_min_ps
echo strobe_to_r_max_ps = $&strobe_to_r_max_ps
echo strobe_to_r_min_ps = $&strobe_to_r_min_ps
echo setup_min_ps = $&setup_min_ps
echo hold_min_ps = $&hold_min_ps
echo odd_margin_ps = $&odd_margin_ps
echo even_hold_ps = $&even_hold_ps
echo reset_timer_min_ps = $&reset_timer_min_ps
echo reset_timer_max_ps = $&reset_timer_max_ps
echo reset_gap_ps = $&reset_gap_ps
echo reset_release_ps = $&reset_release_ps
echo release_margin_ps = $&release_margin_ps
if checked < length(expected) | odd_margin le 0 | even_hold le 0 | setup_min le 0 | hold_min le 0
  let failed = 1
end
if errors > 0 | failed > 0
  echo error: deserialiser check failed
  quit 1
end
quit 0
.endc
.end
