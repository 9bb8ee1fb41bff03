# Cells

Every analog block of the slice is a hand-written subcircuit in circuits/, one leaf cell a file,
with tx_driver and zq_replica as the two levels built from tx_leg. Each cell also has vdd and vss,
which are left out of the tables below. Static inputs are register levels that do not change
while the cell is in use. Measured figures are kept in the lane document and the engineering notes
(doc/notes), each with the run that made it.

## Write path

### tx_dcc

The phase trim sits ahead of tx_phase_buffer and gives phi1 to phi3 one signed code each. A code
adds about 0.45 ps to both edges of its phase, so a positive code delays the phase against phi0
and a negative one advances it. Code 0 is the middle of the load range, and the phi0 line carries
that load built in (engineering note "tx_dcc: range, step and duty shift").

| Pin | Direction | Function |
|---|---|---|
| ph_in0..ph_in3 | in | 2 GHz phases at 0, 90, 180 and 270 degrees |
| p1c0..p1c6 | in | phase_code1, static, two's complement with c6 the sign |
| p2c0..p2c6 | in | phase_code2, as p1c0..p1c6 |
| p3c0..p3c6 | in | phase_code3, as p1c0..p1c6 |
| ph0..ph3 | out | trimmed phases, to ph_in0..ph_in3 of tx_phase_buffer |

### tx_phase_buffer

One kit buffer (BUFx4f) is placed on each phase. The outputs are the lines that the DQ, DQ tap and
DQS muxes share.

| Pin | Direction | Function |
|---|---|---|
| ph_in0..ph_in3 | in | 2 GHz phases from tx_dcc |
| ph0..ph3 | out | buffered phases, ph<k> = ph_in<k> |

### tx_mux4

The quarter-rate 4:1 serialiser sends 8 Gb/s from a 2 GHz nibble. Bit k is held by a latch that
is open while ph<k> is high and leaves in window k+2, where window w is ph<w> high and ph<w+1>
low. Every retime therefore has a quarter period of setup and of hold.

| Pin | Direction | Function |
|---|---|---|
| d0..d3 | in | nibble from ser8to4, d0 first on the pin |
| ph0..ph3 | in | quarter-rate phases from tx_phase_buffer |
| out | out | serial bit, to tx_predriver |

### tx_predriver

Both outputs are non-inverting. There is no interlock between the pull-up and pull-down paths,
because each leg's gates overlap by design (engineering note "Driver transition, attempt 1").

| Pin | Direction | Function |
|---|---|---|
| in | in | bit from tx_mux4, 8 fins of load |
| en_pu | in | static, pull-up enabled while high, and gpu is held low while it is low |
| en_pd | in | static, pull-down enabled while high, and gpd is held high while it is low |
| gpu | out | pull-up on while high, to the gpu input of every leg |
| gpd | out | pull-down on while low, to the gpd input of every leg |
| legs | parameter | unit legs on gpu and gpd, 8.5 by default for eight unit legs and the half leg |

The legs parameter scales the last two stages, so that a second predriver with legs=1 can drive
the single tap leg. The lane uses legs=7.5 for the bit legs.

### tx_leg

One driver leg is 240 ohm on each side at VDDQ/2, or 480 ohm with half=1. Each side is a base
segment and four binary trim segments, every one a FinFET in series with its own resistor.

| Pin | Direction | Function |
|---|---|---|
| gpu | in | pull-up on while high, from tx_predriver |
| gpd | in | pull-down on while low, from tx_predriver |
| en_pu | in | static, pull-up of this leg enabled while high |
| en_pd_b | in | static, pull-down of this leg enabled while low |
| tpb0..tpb3 | in | static, pull-up trim code, active low, shared by all legs |
| tn0..tn3 | in | static, pull-down trim code, active high, shared by all legs |
| pad | out | DQ or DQS pad |
| half | parameter | 1 for the 480 ohm leg |

### tx_driver

The output stage holds eight unit legs and one half-strength leg on one pad. Legs 0 to 3 and 5 to
8 follow the bit gates. Leg 4 follows the tap gates, which carry the bit while de-emphasis is off
and the inverted previous bit while it is on. Five unit legs give 48 ohm, and with four of them on
the bit and one on the tap the tap share is 0.2.

| Pin | Direction | Function |
|---|---|---|
| gpu, gpd | in | bit gates from tx_predriver |
| gpu_tap, gpd_tap | in | tap-leg gates from the tap predriver |
| lpu0..lpu8 | in | static, pull-up leg enables, active high |
| lpdb0..lpdb8 | in | static, pull-down leg enables, active low |
| tpb0..tpb3 | in | static, pull-up trim, active low |
| tn0..tn3 | in | static, pull-down trim, active high |
| pad | out | DQ or DQS pad |

### pad_esd

The pad metal and the ESD diodes of one DQ or DQS pin are modelled as 250 fF at tt, 175 fF to vss
and 75 fF to vdd, both scaled by cspread.

| Pin | Direction | Function |
|---|---|---|
| pad | inout | DQ or DQS pad |

## Calibration

### zq_replica

Three unit legs at the driver's own trim codes stand in for the driver during ZQ calibration. Leg
A pulls zq up against the external reference through 7.5 ohm. Leg B pulls zqd up, and leg C, the
pull-down replica, is matched to it on the same node.

| Pin | Direction | Function |
|---|---|---|
| en | in | static, enables all three replica legs while high |
| tpb0..tpb3 | in | pull-up trim code, active low, as tx_leg |
| tn0..tn3 | in | pull-down trim code, active high, as tx_leg |
| zq | inout | ZQ pin, leg A through Rtarget against the reference resistor |
| zqd | out | midpoint of the pull-up replica (leg B) and the pull-down replica (leg C) |

### zq_bridge

The bridge is a ladder of equal units with 33 taps. The code selects tap k, which lies at
VDDQ (1/2 + (k - 16)/175), and codes 32 to 63 all give tap 32. vmid is tap 16 through a chain of
always-on devices sized like the tap tree's path.

| Pin | Direction | Function |
|---|---|---|
| s0..s5 | in | tap code, s5 the most significant bit |
| vref | out | selected tap, to the comparator |
| vmid | out | VDDQ/2, to the comparator's vmid input |

### comparator

The comparator is a chopped StrongARM with an SR latch, clocked by the word clock. dec is
"input above vref" in both chop phases. While chop is high the inputs are swapped ahead of the
StrongARM and the decision is inverted behind it, so the input offset changes sign with chop.

| Pin | Direction | Function |
|---|---|---|
| vmid, zq, zqd, avg | in | the four sensed nodes |
| vref | in | selected tap, from zq_bridge |
| sel0, sel1 | in | static, input select (sel1 sel0 = 00, 01, 10 and 11 pick vmid, zq, zqd and avg) |
| chop | in | static during a check, swaps the inputs and inverts the decision while high |
| clk | in | word clock, the decision is taken on its rising edge |
| dec | out | selected input above vref, held until the next rising edge of clk |
| dvt | parameter | delvtrand of the input device Npair_a, for offset runs |

### duty_detector

A transmission gate connects the DQS pad to a two-pole RC ladder, so avg settles to the pad's mean
over many cycles. With en low the gate opens and avg holds on its capacitors.

| Pin | Direction | Function |
|---|---|---|
| pad | in | DQS pad |
| en | in | static, high connects the pad |
| avg | out | mean of the pad, to the comparator's avg input |

## Read path

### rx_vref

An equal 20 kohm divider from the supply gives VDDQ/2 with a 10 kohm source and 17.5 uA at
0.70 V. 0.5 pF of decoupling is split between the rails, so supply ripple reaches vref halved, as
it reaches the middle of the pad swing.

| Pin | Direction | Function |
|---|---|---|
| vref | out | VDDQ/2, to both read slicers |

### rx_slicer

A StrongARM comparator with an SR latch takes one read bit on each rising edge of its clock. Two
slicers are placed, one on dqs_d and one on dqs_db.

| Pin | Direction | Function |
|---|---|---|
| in | in | DQ pad |
| vref | in | from rx_vref |
| clk | in | delayed strobe, dqs_d or dqs_db |
| q, qb | out | in above vref and its inverse, held until the next decision |
| dvt | parameter | delvtrand of the input device Nin, for offset runs |

### rx_dqs_buffer

The DQS receiver is a NAND of the pad and the gate followed by an inverter, so out is pad AND gate,
sliced near vdd/2. A shut gate holds out low whatever the undriven pad does.

| Pin | Direction | Function |
|---|---|---|
| pad | in | DQS pad |
| gate | in | DQS gate, high while a read burst's strobe is expected |
| out | out | gated strobe, to rx_delay_line |

### rx_delay_line

The read strobe delay is an inverter chain entered at the coded cell, with switched fine loads
and a half-rate bank. c6 to c3 pick one of sixteen taps and c2 to c0 the fine load. rate_half
doubles every cell and every fine load, so a code keeps its meaning at 4 Gb/s and each step is
about twice as long (engineering note "Junction areas on the read path", section "Attempt 3").

| Pin | Direction | Function |
|---|---|---|
| in | in | gated strobe from rx_dqs_buffer |
| c0..c6 | in | static, delay code of the rate in use |
| rate_half | in | static, high at 4 Gb/s |
| out | out | dqs_d, to the even slicer and rx_deser2 |
| outb | out | dqs_db, the inverse of out, to the odd slicer and rx_deser2 |

### rx_deser2

rx_deser2 divides the delayed strobe by two and demultiplexes the two slicer streams into nibbles.
r0 to r3 are registered from a self-timed copy of each nibble's last falling edge of dqs_d. The
divider is held in reset once the gate is shut and dqs_d has been low for the timer delay, and it
is released as soon as the gate opens (engineering note "rx_deser2 reset from an activity timer").

| Pin | Direction | Function |
|---|---|---|
| dqs_d, dqs_db | in | delayed strobe from rx_delay_line and its inverse |
| gate | in | DQS gate, high while a burst is read |
| q_even, q_odd | in | rx_slicer outputs of the rising and the falling strobe edges |
| r0..r3 | out | nibble, r0 first on the pin |
| clk_rd | out | one rising edge a nibble (2 GHz at full rate), r0 to r3 valid at it |
