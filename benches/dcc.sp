tolzq phase trim: skew of one phase against phi0 at the mux phase inputs, one code a slot
.include header.spice
.include cells.spice

* SWEEP
* The caller appends first_code, last_code and phase. One run holds every code, two 2 GHz periods
* each, with the other two phase codes at 0. Skews are echoed by code, a minus sign and all.
.param lead=50p
.param quarter=125p
.param slot=1n
.param code_edge=10p
.param codes={last_code-first_code+1}
.param code_base={first_code+128}
.param first_change={lead+phase*quarter+750p}
.param tstop={lead+3*quarter+codes*slot-250p}
.csparam first_control={first_code}
.csparam last_control={last_code}
.csparam phase_control={phase}
.csparam lead_control={lead}
.csparam quarter_control={quarter}
.csparam slot_control={slot}
.csparam tstop_control={tstop}

* SUPPLY
Vsupply vdd 0 {vdd}

* PHASES, 2 GHZ, 15 PS EDGES BEHIND 100 OHM
* The order of stimulus.clocks(), with phi0's first rise at lead so that the lines settle first
Vph0_src ph0_src 0 PULSE(0 {vdd} {lead} 15p 15p 235p 500p)
Vph1_src ph1_src 0 PULSE(0 {vdd} {lead+quarter} 15p 15p 235p 500p)
Vph2_src ph2_src 0 PULSE(0 {vdd} {lead+2*quarter} 15p 15p 235p 500p)
Vph3_src ph3_src 0 PULSE({vdd} 0 {lead+quarter} 15p 15p 235p 500p)
Rph0 ph0_src ph_in0 100
Rph1 ph1_src ph_in1 100
Rph2 ph2_src ph_in2 100
Rph3 ph3_src ph_in3 100

* PHASE CODES THROUGH 1 KOHM
* Codes count up by one a slot, two's complement, on the swept phase only. Bit b of a code is a
* square wave of 2^(b+1) slots; m is where the first code sits in that period, high its first
* level and turn the slot of its first change. A slot is two periods: the code changes on the
* swept phase's falling source edge, and the fall and rise one period later are measured. A new
* code pulls or releases channel charge on whichever loaded node is high, and at ss with a high
* code the line is never still, so a code needs the whole period before it to settle.
.param level1={vdd*(1-min(abs(phase-1),1))}
.param level2={vdd*(1-min(abs(phase-2),1))}
.param level3={vdd*(1-min(abs(phase-3),1))}
.param m0={code_base-2*floor(code_base/2)} high0={floor(m0/1)} turn0={1-m0+high0*1}
.param m1={code_base-4*floor(code_base/4)} high1={floor(m1/2)} turn1={2-m1+high1*2}
.param m2={code_base-8*floor(code_base/8)} high2={floor(m2/4)} turn2={4-m2+high2*4}
.param m3={code_base-16*floor(code_base/16)} high3={floor(m3/8)} turn3={8-m3+high3*8}
.param m4={code_base-32*floor(code_base/32)} high4={floor(m4/16)} turn4={16-m4+high4*16}
.param m5={code_base-64*floor(code_base/64)} high5={floor(m5/32)} turn5={32-m5+high5*32}
.param m6={code_base-128*floor(code_base/128)} high6={floor(m6/64)} turn6={64-m6+high6*64}

Vp1c0_level p1c0_level 0 PULSE({level1*high0} {level1*(1-high0)} {first_change+(turn0-1)*slot} {code_edge} {code_edge} {1*slot-code_edge} {2*slot})
Vp1c1_level p1c1_level 0 PULSE({level1*high1} {level1*(1-high1)} {first_change+(turn1-1)*slot} {code_edge} {code_edge} {2*slot-code_edge} {4*slot})
Vp1c2_level p1c2_level 0 PULSE({level1*high2} {level1*(1-high2)} {first_change+(turn2-1)*slot} {code_edge} {code_edge} {4*slot-code_edge} {8*slot})
Vp1c3_level p1c3_level 0 PULSE({level1*high3} {level1*(1-high3)} {first_change+(turn3-1)*slot} {code_edge} {code_edge} {8*slot-code_edge} {16*slot})
Vp1c4_level p1c4_level 0 PULSE({level1*high4} {level1*(1-high4)} {first_change+(turn4-1)*slot} {code_edge} {code_edge} {16*slot-code_edge} {32*slot})
Vp1c5_level p1c5_level 0 PULSE({level1*high5} {level1*(1-high5)} {first_change+(turn5-1)*slot} {code_edge} {code_edge} {32*slot-code_edge} {64*slot})
Vp1c6_level p1c6_level 0 PULSE({level1*high6} {level1*(1-high6)} {first_change+(turn6-1)*slot} {code_edge} {code_edge} {64*slot-code_edge} {128*slot})
Vp2c0_level p2c0_level 0 PULSE({level2*high0} {level2*(1-high0)} {first_change+(turn0-1)*slot} {code_edge} {code_edge} {1*slot-code_edge} {2*slot})
Vp2c1_level p2c1_level 0 PULSE({level2*high1} {level2*(1-high1)} {first_change+(turn1-1)*slot} {code_edge} {code_edge} {2*slot-code_edge} {4*slot})
Vp2c2_level p2c2_level 0 PULSE({level2*high2} {level2*(1-high2)} {first_change+(turn2-1)*slot} {code_edge} {code_edge} {4*slot-code_edge} {8*slot})
Vp2c3_level p2c3_level 0 PULSE({level2*high3} {level2*(1-high3)} {first_change+(turn3-1)*slot} {code_edge} {code_edge} {8*slot-code_edge} {16*slot})
Vp2c4_level p2c4_level 0 PULSE({level2*high4} {level2*(1-high4)} {first_change+(turn4-1)*slot} {code_edge} {code_edge} {16*slot-code_edge} {32*slot})
Vp2c5_level p2c5_level 0 PULSE({level2*high5} {level2*(1-high5)} {first_change+(turn5-1)*slot} {code_edge} {code_edge} {32*slot-code_edge} {64*slot})
Vp2c6_level p2c6_level 0 PULSE({level2*high6} {level2*(1-high6)} {first_change+(turn6-1)*slot} {code_edge} {code_edge} {64*slot-code_edge} {128*slot})
Vp3c0_level p3c0_level 0 PULSE({level3*high0} {level3*(1-high0)} {first_change+(turn0-1)*slot} {code_edge} {code_edge} {1*slot-code_edge} {2*slot})
Vp3c1_level p3c1_level 0 PULSE({level3*high1} {level3*(1-high1)} {first_change+(turn1-1)*slot} {code_edge} {code_edge} {2*slot-code_edge} {4*slot})
Vp3c2_level p3c2_level 0 PULSE({level3*high2} {level3*(1-high2)} {first_change+(turn2-1)*slot} {code_edge} {code_edge} {4*slot-code_edge} {8*slot})
Vp3c3_level p3c3_level 0 PULSE({level3*high3} {level3*(1-high3)} {first_change+(turn3-1)*slot} {code_edge} {code_edge} {8*slot-code_edge} {16*slot})
Vp3c4_level p3c4_level 0 PULSE({level3*high4} {level3*(1-high4)} {first_change+(turn4-1)*slot} {code_edge} {code_edge} {16*slot-code_edge} {32*slot})
Vp3c5_level p3c5_level 0 PULSE({level3*high5} {level3*(1-high5)} {first_change+(turn5-1)*slot} {code_edge} {code_edge} {32*slot-code_edge} {64*slot})
Vp3c6_level p3c6_level 0 PULSE({level3*high6} {level3*(1-high6)} {first_change+(turn6-1)*slot} {code_edge} {code_edge} {64*slot-code_edge} {128*slot})
Rp1c0 p1c0_level p1c0 1k
Rp1c1 p1c1_level p1c1 1k
Rp1c2 p1c2_level p1c2 1k
Rp1c3 p1c3_level p1c3 1k
Rp1c4 p1c4_level p1c4 1k
Rp1c5 p1c5_level p1c5 1k
Rp1c6 p1c6_level p1c6 1k
Rp2c0 p2c0_level p2c0 1k
Rp2c1 p2c1_level p2c1 1k
Rp2c2 p2c2_level p2c2 1k
Rp2c3 p2c3_level p2c3 1k
Rp2c4 p2c4_level p2c4 1k
Rp2c5 p2c5_level p2c5 1k
Rp2c6 p2c6_level p2c6 1k
Rp3c0 p3c0_level p3c0 1k
Rp3c1 p3c1_level p3c1 1k
Rp3c2 p3c2_level p3c2 1k
Rp3c3 p3c3_level p3c3 1k
Rp3c4 p3c4_level p3c4 1k
Rp3c5 p3c5_level p3c5 1k
Rp3c6 p3c6_level p3c6 1k

* PHASE TRIM AND PHASE LINES
Xdcc ph_in0 ph_in1 ph_in2 ph_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6 p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6
+ p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6 ph0 ph1 ph2 ph3 vdd 0 tx_dcc
Xphases ph0 ph1 ph2 ph3 mph0 mph1 mph2 mph3 vdd 0 tx_phase_buffer

* MUXES ON THE PHASE LINES
* The DQS mux sends 1010 as in the lane, and the DQ and tap muxes hold zeros. Each drives the 1 fF
* that the lane's DQS mux drives.
Rone vdd one 1k
Xmux 0 0 0 0 mph0 mph1 mph2 mph3 mux_out vdd 0 tx_mux4
Xmux_tap 0 0 0 0 mph0 mph1 mph2 mph3 mux_tap_out vdd 0 tx_mux4
Xmux_dqs one 0 one 0 mph0 mph1 mph2 mph3 mux_dqs_out vdd 0 tx_mux4
Cmux_out mux_out 0 1f
Cmux_tap_out mux_tap_out 0 1f
Cmux_dqs_out mux_dqs_out 0 1f

.options klu
.control
set num_threads=1
let half = @vsupply[dc] / 2
let first = first_control
let last = last_control
let phase = phase_control
let quarter = quarter_control
let slot = slot_control
let tstop = tstop_control
if phase < 1 or phase > 3 or phase ne floor(phase)
  echo "error: phase must be 1, 2 or 3"
  quit 1
end
if first < -64 or last > 63 or first > last or first ne floor(first) or last ne floor(last)
  echo "error: codes are whole numbers from -64 to 63, first to last"
  quit 1
end
set line = "$&phase"
save v(mph0) v(mph1) v(mph2) v(mph3) v(ph$line) v(ph_in0) v(ph0)

* The mux phase inputs switch in about 4 ps at ff, and a 5 ps step misplaces their crossings by up
* to 1 ps; a 2 ps step holds them within 0.06 ps of a 1 ps step at every corner
tran 2p $&tstop uic

* SKEW A CODE
* Slot n holds the swept phase's fall from lead + (phase+2)*quarter + n*slot and its rise one half
* period later. Each is taken against phi0's edge a phase earlier, less phase*quarter.
let code = first
while code <= last
  let start = (code - first) * slot + lead_control - 50p
  let phi0_fall_from = start + 2 * quarter
  let phi0_rise_from = start + 4 * quarter
  let phik_fall_from = phi0_fall_from + phase * quarter
  let phik_rise_from = phi0_rise_from + phase * quarter

  * A measure that fails keeps the sentinel, and the run stops with an error
  let phi0_rise = -1
  let phi0_fall = -1
  let phik_rise = -1
  let phik_fall = -1
  meas tran phi0_rise when v(mph0)=$&half rise=1 td=$&phi0_rise_from
  meas tran phi0_fall when v(mph0)=$&half fall=1 td=$&phi0_fall_from
  meas tran phik_rise when v(mph$line)=$&half rise=1 td=$&phik_rise_from
  meas tran phik_fall when v(mph$line)=$&half fall=1 td=$&phik_fall_from
  if phi0_rise < 0 or phik_rise < 0
    echo "error: no rising edge at code $&code"
    quit 1
  end
  if phi0_fall < 0 or phik_fall < 0
    echo "error: no falling edge at code $&code"
    quit 1
  end
  let rise_ps = (phik_rise - phi0_rise - phase * quarter) * 1e12
  let fall_ps = (phik_fall - phi0_fall - phase * quarter) * 1e12
  echo "rise_delay_ps_$&code = $&rise_ps"
  echo "fall_delay_ps_$&code = $&fall_ps"

  * The two phases held at code 0, in the same slot
  foreach other 1 2 3
    if $other ne $line
      let other_fall = -1
      let other_rise = -1
      let other_fall_from = phi0_fall_from + $other * quarter
      let other_rise_from = phi0_rise_from + $other * quarter
      meas tran other_fall when v(mph$other)=$&half fall=1 td=$&other_fall_from
      meas tran other_rise when v(mph$other)=$&half rise=1 td=$&other_rise_from
      if other_fall < 0 or other_rise < 0
        echo "error: no edge on phase $other at code $&code"
        quit 1
      end
      let rise_ps = (other_rise - phi0_rise - $other * quarter) * 1e12
      let fall_ps = (other_fall - phi0_fall - $other * quarter) * 1e12
      echo "held_rise_ps_phase{$other}_$&code = $&rise_ps"
      echo "held_fall_ps_phase{$other}_$&code = $&fall_ps"
    end
  end
  let code = code + 1
end

* OUTPUT EDGE INTO TX_PHASE_BUFFER, FIRST SLOT
let start = lead_control - 50p
let low = 0.2 * @vsupply[dc]
let high = 0.8 * @vsupply[dc]
let edge_from = start + (2 + phase) * quarter
let edge_rise = -1
let edge_fall = -1
meas tran edge_fall trig v(ph$line) val=$&high fall=1 td=$&edge_from targ v(ph$line) val=$&low fall=1 td=$&edge_from
let edge_from = start + (4 + phase) * quarter
meas tran edge_rise trig v(ph$line) val=$&low rise=1 td=$&edge_from targ v(ph$line) val=$&high rise=1 td=$&edge_from
if edge_rise < 0 or edge_fall < 0
  echo "error: no output edge on phase $&phase"
  quit 1
end
let rise_ps = edge_rise * 1e12
let fall_ps = edge_fall * 1e12
echo "edge_rise_2080_ps = $&rise_ps"
echo "edge_fall_2080_ps = $&fall_ps"

* PHI0 LINE, PH_IN0 TO PH0, FIRST SLOT
let line_rise = -1
let line_fall = -1
let line_from = start + 2 * quarter
meas tran line_fall trig v(ph_in0) val=$&half fall=1 td=$&line_from targ v(ph0) val=$&half fall=1 td=$&line_from
let line_from = start + 4 * quarter
meas tran line_rise trig v(ph_in0) val=$&half rise=1 td=$&line_from targ v(ph0) val=$&half rise=1 td=$&line_from
if line_rise < 0 or line_fall < 0
  echo "error: no edge through the phi0 line"
  quit 1
end
let rise_ps = line_rise * 1e12
let fall_ps = line_fall * 1e12
echo "line_rise_ps = $&rise_ps"
echo "line_fall_ps = $&fall_ps"
quit 0
.endc
.end
