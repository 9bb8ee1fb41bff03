# tx_dcc: range, step and duty shift

## Design

Each phase line of tx_dcc is a chain of inverters with four loaded nodes, load_a to load_d. Every
loaded node has its own driver (2 NMOS fins, 4 PMOS fins). Each driver is fed from the node
before it through two sharpening inverters, so each node's delay depends on its own load alone.
Two inverters restore load_d's edge before it leaves for tx_phase_buffer.

```
ph_in -> drive_a -> [load_a] -> 2 inv -> drive_b -> [load_b] -> 2 inv -> drive_c -> [load_c]
      -> 2 inv -> drive_d -> [load_d] -> restore -> out -> ph
```

The loads are NMOS gates used as varactors, with the gate on the node and source and drain on a
code line. A low line lets the channel invert while the node is high, and a high line leaves only
the overlap. Bit b puts 2^b fins on each of the four nodes, so one code is four fins. Each bit's
line has its own inverter, one fin for every four varactor fins on the line, because the channel
charge flows through the line on every edge.

| Code (signed) | Lines low | Varactor fins on each node |
|---|---|---|
| -64 | none | 0 |
| 0 | sign bit | 64 |
| 63 | all seven | 127 |

The sign bit's line is low for codes 0 to 63 (one more inverter), and the other lines follow
their bits. The phi0 line is the same chain with the lines of code 0 built in.

On every edge load_a and load_b move in opposite directions, and so do load_c and load_d. The
varactors load a falling node much more than a rising one. Each edge therefore meets one strongly
and one weakly loaded node of each pair, driven by the same devices, so a code moves the rising
and the falling edge alike at any NMOS to PMOS ratio.

## Bench

benches/dcc.sp drives the four phases from 100 ohm with 15 ps edges at 2 GHz and loads
tx_phase_buffer with three tx_mux4. The DQS mux sends 1010 and the DQ and tap muxes hold zeros.
One run counts the codes of one phase up by one in every 1 ns slot, with the other two phases at
code 0. A slot is two periods long. A new code draws or releases channel charge on whichever
loaded node is high, and at ss near code 63 a line is busy for almost the whole half period. Each
code therefore gets one period to settle before its fall and rise are taken.

The deck needs a 2 ps step. The mux phase inputs switch in about 4 ps at ff, and at 5 ps the
crossings there moved by up to 1 ps against a 1 ps step (phase 2, codes 31 and 32, ff).

## Attempts

1. Two loaded nodes, the second driven straight from the first, with 2 varactor fins a code on
   each. We ran a scratch deck (tx_dcc into one kit buffer, no muxes, schematic, not kept) at ff.
   Code -64 gave -31.0 ps rising and -42.0 ps falling, and code 63 gave +29.2 ps and +35.9 ps. The
   second driver saw the first node's slow edge, which its PMOS and NMOS follow differently, so
   rise and fall parted by up to 11 ps. Fix: two sharpening inverters ahead of every driver.
2. Capacitors behind NMOS foot switches, 0.3 fF a code, 8-fin drivers, two nodes. In the same
   scratch deck the ff range was -32.1 ps to +29.9 ps, and the ss range -85.5 ps to +66.0 ps
   (rising) and +71.6 ps (falling). The step was 2.6 times larger at ss than at ff, and the top end
   bent. A capacitor small enough for the least bit is also mostly lost under its foot's wire load
   (0.15 fF). We dropped capacitors for varactors, whose step barely moves from ff to ss.
3. Two loaded nodes with sharpening, 2 varactor fins a code on each (commit "tx_dcc: first working
   cell"). We ran benches/dcc.sp at a 5 ps step with phase 2 at the end codes and the changes of
   the two top bits. The ranges were 27.7 and 27.6 ps at tt, 30.8 and 27.9 ps at ss, and 28.1 and
   26.1 ps at ff, and the ff figures carry up to 1 ps of step error. At ss the rising edge gained
   up to 1.4 ps more than the falling one, because the nodes did not settle within the half period
   at high codes. We checked this in the scratch deck with a two-node line of 5 fins a code at ss,
   code 63: its 5.2 ps rise-fall gap fell to 0.09 ps at 1 GHz.
4. Four loaded nodes with one fin a code each, which is the cell as it stands. Each node carries
   half the load of attempt 3, so it settles well inside the half period, and the range grows a
   little.

## Figures

These come from benches/dcc.sp on the schematic at a 2 ps step, with every code of phase 2 and
phases 1 and 3 at codes -64, 0 and 63 (make dcc-sweep's content). Range is code 0 less code -64
(early) and code 63 less code 0 (late), on the shorter edge. Duty shift is the largest difference
between the rising and the falling skew at one code.

| Figure | tt | ss | ff |
|---|---|---|---|
| Range early, phase 2 (ps) | 29.57 | 32.22 | 29.25 |
| Range late, phase 2 (ps) | 28.52 | 31.05 | 28.39 |
| Range early and late, phase 1 (ps) | 29.65, 28.35 | 32.27, 30.87 | 29.31, 28.24 |
| Range early and late, phase 3 (ps) | 29.64, 28.34 | 32.25, 30.79 | 29.31, 28.23 |
| Steps, phase 2, both edges (ps) | 0.42 to 0.52 | 0.48 to 0.53 | 0.41 to 0.50 |
| Duty shift, phase 2 (ps) | 0.24 | 0.20 | 0.31 |
| Code 0, worst phase against phi0 (ps) | 0.35 | 0.38 | 0.33 |
| Edge into tx_phase_buffer, 20-80%, both edges (ps) | 5.7 to 6.7 | 7.8 to 9.4 | 4.8 to 5.3 |
| ph_in0 to ph0 at code 0 (ps) | 146 | 186 | 121 |

Every step is positive, so the trim is monotonic at all three corners. The step at ss is a third
of the 1.6 ps limit, and the late range at ff clears 25 ps by 3.4 ps. The 7-bit code spans about
58 ps at tt and ff and 63 ps at ss, and its step hardly changes between corners.

The code-0 figure comes from the DQS mux's 1010, which loads phi1 and phi3 unlike phi0 and phi2.
phi1 and phi3 rise 0.35 ps late and fall 0.2 ps early at tt. With the DQS mux also holding zeros,
phi1 and phi3 sit within 0.005 ps of phi0 at code 0 (tt).

The mux-facing edges are unchanged. At tt and code 0 the mux phase input of phi2 rises in 8.5 ps
and falls in 7.6 ps (20-80%, benches/dcc.sp), against 8.6 and 7.9 ps behind the bench source
alone (lane bench at tt before tx_dcc, schematic, recorded with commit 7978ced). In that run the
buffer's delay was 24.7 ps from the start of the source's edge, ph1 followed ph0 by 125.3 ps and
the high time was 250.8 ps.

## Cost

A code takes 1 ns of simulated time at a 2 ps step, and each run spends another 0.2 to 0.45 ns
before its first measured edge and after its last. The blocks bench's dcc_sweep (codes -64, -33,
-32, -1, 0, 31, 32 and 63 of phase 2 in five runs) takes 76, 78 and 87 CPU-s at tt, ss and ff,
against about 30 planned. This limit stays open after three attempts:

1. One period a code, the code changing 200 ps after the swept phase's rise, 5 ps step. A change
   150 ps after the rise moved the next fall by 0.04 ps at tt, one at 200 ps by 0.25 ps and one
   at 250 ps by 9 ps (two-node cell, phase 2, codes -1 and 0). At ss near code 63 the line never
   rests between edges, so there is no safe moment.
2. Two periods a code at a 5 ps step: 27, 40 and 46 CPU-s at tt, ss and ff (four-node cell), but
   crossings up to 1 ps off at ff.
3. Two periods a code at a 2 ps step, as it stands: 76, 78 and 87 CPU-s. The whole sweep takes 982, 947 and 1106 CPU-s. dcc.py runs two decks at
a time, as delay_line.py does, so that make dcc-sweep stays inside the blocks bench's 20 minutes.
With tx_dcc ahead of the phase buffers, the driver impedance deck in the blocks bench took 81 s
instead of about 48 s at tt. The whole blocks bench of this branch took 446 CPU-s at tt (signoff
sim blocks --corner tt), about 110 s of it for tx_dcc.

## Write lane with tx_dcc

We ran the lane at tt (signoff sim lane --corner tt, schematic) with all three codes at 0 and
tx_dcc on the DQ supply beside the phase buffers. The "before" column holds the lane's figures
at tt without tx_dcc.

| Figure | Before | With tx_dcc |
|---|---|---|
| Errors | 0 / 160 | 0 / 160 |
| Eye | 337.5 mV, 0.788 UI | 337.7 mV, 0.794 UI |
| Latency | 0.856 ns | 1.003 ns |
| Energy | 0.268 pJ/bit | 0.282 pJ/bit |
| Rising and falling crossing offsets | | -0.28 ps, +0.29 ps |
| CPU | about 9 min | 737 s |

The latency grows by the phi0 line's delay. ser8to4 still takes clk_ser straight from the phi0
source, so the same delay (146 ps at tt, 186 ps at ss at code 0, and 31 ps more at code 63) comes
off the hold time of every retime latch in the muxes.
