tolzq driver output impedance against time: write path with the pad forced at vdd/2 -10 mV and +10 mV
.include header.spice
.include cells.spice
.include root/circuits/tx_driver.sp

.param trim_pu=6 trim_pd=6
.param force_step=10m
.param tstep=1p tstart=0.7n tstop=2.2n
.csparam vdd=vdd
.csparam trim_pu=trim_pu
.csparam trim_pd=trim_pd
.csparam force_step=force_step
.csparam tstep=tstep
.csparam tstart=tstart
.csparam tstop=tstop

Vdq vdd_dq 0 PWL(0 0 100p {vdd})

* PHASES, 2 GHZ, 15 PS EDGES BEHIND 100 OHM
Vph0_src ph0_src 0 PULSE(0 {vdd} 0 15p 15p 235p 500p)
Vph1_src ph1_src 0 PULSE(0 {vdd} 125p 15p 15p 235p 500p)
Vph2_src ph2_src 0 PULSE(0 {vdd} 250p 15p 15p 235p 500p)
Vph3_src ph3_src 0 PULSE({vdd} 0 125p 15p 15p 235p 500p)
Rph0 ph0_src ph_in0 100
Rph1 ph1_src ph_in1 100
Rph2 ph2_src ph_in2 100
Rph3 ph3_src ph_in3 100

* PHASE TRIM AT CODE 0, CODES THROUGH 1 KOHM
Vcode code_level 0 0
Rp1c0 code_level p1c0 1k
Rp1c1 code_level p1c1 1k
Rp1c2 code_level p1c2 1k
Rp1c3 code_level p1c3 1k
Rp1c4 code_level p1c4 1k
Rp1c5 code_level p1c5 1k
Rp1c6 code_level p1c6 1k
Rp2c0 code_level p2c0 1k
Rp2c1 code_level p2c1 1k
Rp2c2 code_level p2c2 1k
Rp2c3 code_level p2c3 1k
Rp2c4 code_level p2c4 1k
Rp2c5 code_level p2c5 1k
Rp2c6 code_level p2c6 1k
Rp3c0 code_level p3c0 1k
Rp3c1 code_level p3c1 1k
Rp3c2 code_level p3c2 1k
Rp3c3 code_level p3c3 1k
Rp3c4 code_level p3c4 1k
Rp3c5 code_level p3c5 1k
Rp3c6 code_level p3c6 1k
Xdcc ph_in0 ph_in1 ph_in2 ph_in3 p1c0 p1c1 p1c2 p1c3 p1c4 p1c5 p1c6 p2c0 p2c1 p2c2 p2c3 p2c4 p2c5 p2c6
+ p3c0 p3c1 p3c2 p3c3 p3c4 p3c5 p3c6 ph_trim0 ph_trim1 ph_trim2 ph_trim3 vdd_dq 0 tx_dcc
Xphases ph_trim0 ph_trim1 ph_trim2 ph_trim3 ph0 ph1 ph2 ph3 vdd_dq 0 tx_phase_buffer

* NIBBLE BEHIND 200 OHM, ONE RISE AND ONE FALL
* Every bit moves together, so the mux output rises once and falls 500 ps later.
Vnibble nibble_src 0 PWL(0 0 1.02n 0 1.035n {vdd} 1.52n {vdd} 1.535n 0)
Rd0 nibble_src d0 200
Rd1 nibble_src d1 200
Rd2 nibble_src d2 200
Rd3 nibble_src d3 200

* REGISTER LEVELS THROUGH 1 KOHM
* Legs 0 to 4 on, legs 5 to 8 parked. The pull-up trim bits are active low.
Von on_level 0 PWL(0 0 100p {vdd})
Ron on_level on 1k
Roff off 0 1k
Vtpb0 tpb0_level 0 PWL(0 0 100p {vdd*(1 - (floor(trim_pu) - 2*floor(trim_pu/2)))})
Vtpb1 tpb1_level 0 PWL(0 0 100p {vdd*(1 - (floor(trim_pu/2) - 2*floor(trim_pu/4)))})
Vtpb2 tpb2_level 0 PWL(0 0 100p {vdd*(1 - (floor(trim_pu/4) - 2*floor(trim_pu/8)))})
Vtpb3 tpb3_level 0 PWL(0 0 100p {vdd*(1 - (floor(trim_pu/8) - 2*floor(trim_pu/16)))})
Vtn0 tn0_level 0 PWL(0 0 100p {vdd*(floor(trim_pd) - 2*floor(trim_pd/2))})
Vtn1 tn1_level 0 PWL(0 0 100p {vdd*(floor(trim_pd/2) - 2*floor(trim_pd/4))})
Vtn2 tn2_level 0 PWL(0 0 100p {vdd*(floor(trim_pd/4) - 2*floor(trim_pd/8))})
Vtn3 tn3_level 0 PWL(0 0 100p {vdd*(floor(trim_pd/8) - 2*floor(trim_pd/16))})
Rtpb0 tpb0_level tpb0 1k
Rtpb1 tpb1_level tpb1 1k
Rtpb2 tpb2_level tpb2 1k
Rtpb3 tpb3_level tpb3 1k
Rtn0 tn0_level tn0 1k
Rtn1 tn1_level tn1 1k
Rtn2 tn2_level tn2 1k
Rtn3 tn3_level tn3 1k

* WRITE PATH WITHOUT THE SERIALISER
* De-emphasis off, so the tap mux takes the same nibble and the tap leg follows the bit
Xmux d0 d1 d2 d3 ph0 ph1 ph2 ph3 mux_out vdd_dq 0 tx_mux4
Xmux_tap d0 d1 d2 d3 ph0 ph1 ph2 ph3 mux_tap_out vdd_dq 0 tx_mux4
Xpredriver mux_out on on gpu gpd vdd_dq 0 tx_predriver legs=7.5
Xpredriver_tap mux_tap_out on on gpu_tap gpd_tap vdd_dq 0 tx_predriver legs=1
Xdriver gpu gpd gpu_tap gpd_tap on on on on on off off off off off off off off off on on on on
+ tpb0 tpb1 tpb2 tpb3 tn0 tn1 tn2 tn3 dq vdd_dq 0 tx_driver
Xpad dq vdd_dq 0 pad_esd

* PAD FORCE
Vforce dq 0 DC {vdd/2 - force_step}

.options klu minbreak=1e-15
.control
set wr_singlescale
set wr_vecnames

* TRIM CODES FROM THE COMMAND LINE
* ngspice -b -D trim_pu=12 -D trim_pd=11 driver_impedance.sp runs the deck at other codes.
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

* The record starts after the supply ramp and the mux's first windows have settled.
let low = vdd / 2 - force_step
let high = vdd / 2 + force_step

alter vforce dc = $&low
tran $&tstep $&tstop $&tstart uic
linearize v(mux_out) v(dq) i(vforce)
wrdata driver_impedance_low.txt v(mux_out) v(dq) i(vforce)

alter vforce dc = $&high
tran $&tstep $&tstop $&tstart uic
linearize v(mux_out) v(dq) i(vforce)
wrdata driver_impedance_high.txt v(mux_out) v(dq) i(vforce)
quit 0
.endc
.end
