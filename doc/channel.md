# Channel and DRAM bench models

The DQ link is 25 mm of 50 ohm single-ended package and board trace with a DQ neighbour on each
side. We model it as three coupled RLGC ladders of 40 pi sections each, with skin loss in the series
branch and dielectric loss in the shunt branch. scripts/gen_channel.py computes the element values
and writes benches/channel.sp, so the netlist is never edited by hand. These are bench models: they
are the same at every corner and carry no rspread, cspread or cwire.

## Subcircuits

| Subcircuit | Ports | Meaning |
|---|---|---|
| channel3 | a_near v_near b_near a_far v_far b_far | neighbour a, victim, neighbour b at the controller end, then the same three at the DRAM end; ground is node 0 |
| channel1 | near far | one uncoupled line with the same RLGC, used for DQS |
| dram_write_load | pad | DRAM input for writes, 0.5 pF to ground, far end otherwise open |
| dram_port | src en pad | DRAM output for reads, 40 ohm from the PWL node src to pad plus 0.5 pF at pad, switched off by en |
| aggressor_port | src pad | 48 ohm in series from the PWL node src, drives a neighbour |

The bench script supplies src (0 to vdd, 30 ps edges for the DRAM) and en (0 or vdd). dram_port is a
behavioural current g(en) * (v(src) - v(pad)), with g following a tanh of en / vdd centred at
vdd / 2, from 25 mS down to about 0.25 uS. The source therefore releases the line smoothly after
a postamble and the reflections ring on. It reads the global parameter vdd from the run header.

## Line model

Every line quantity is defined at 4 GHz, the Nyquist frequency at 8 Gb/s. The whole line then has
L = 8.5 nH and C = 3.4 pF, which give Z0 = 50 ohm and td = 170 ps (1.36 UI).

The loss split follows from the delay. 170 ps over 25 mm means an effective permittivity of about
4.2, and an FR4-class laminate with tan(delta) = 0.02 then loses only 0.37 dB at 4 GHz. The
remaining 3.6 dB must be conductor loss, about 41 ohm at 4 GHz, which is what narrow fine-line
package routing gives. We take a DC resistance of 8 ohm, so the skin effect sets in near 130 MHz.

- Skin loss is a series Rdc followed by three parallel R-L pairs with corners at 0.2, 1.5 and
  12 GHz. Their resistances are fitted to sqrt(Rdc^2 + k^2 f) from 10 MHz to 30 GHz, which the
  pairs follow within 14% from 10 MHz to 20 GHz. The generator then scales k until the
  victim's |S21| at 4 GHz is 4.0 dB, using the coupled chain matrix of the 40 sections.
- The pairs also carry the internal inductance of the skin effect, 1.3 nH at 4 GHz, so the
  external inductor holds the rest of the 8.5 nH. Below the skin onset the internal inductance
  grows to 11.8 nH and the line impedance rises (see the table below). This is the slow tail of a
  skin-loss line and is kept.
- Dielectric loss is two series R-C branches from each node to ground, with corners at 1 and
  10 GHz, fitted to G = omega C tan(delta) from 0.5 to 20 GHz. They add 0.24 pF at low frequency,
  so the line holds 3.53 pF at 10 MHz and 3.40 pF at 4 GHz.
- One section's LC cut-off is 1 / (pi sqrt(Ls Cs)) = 75 GHz, six times 12 GHz.

Coupling to each neighbour is Lm/L = 0.08 and Cm/C = 0.05. C is the diagonal term of the
capacitance matrix, the capacitance of one line with both neighbours grounded, and L is the whole
self-inductance, both at 4 GHz. The mutual inductance does not see the internal inductance, so K
between the external section inductors is 0.0948. The two neighbours are not coupled to each
other. Physics gives the outer pair some coupling at twice the pitch, but it acts only between the
aggressors and reaches the victim as a second-order term. The a-b pairs are written with K = 0,
which keeps ngspice from reporting an incomplete set of couplings.

| Element, whole line | Value | Per section |
|---|---|---|
| Rdc | 8.0 ohm | 0.2 ohm |
| Skin pair 1 (0.2 GHz) | 11.28 ohm parallel 8.98 nH | divided by 40 |
| Skin pair 2 (1.5 GHz) | 14.51 ohm parallel 1.54 nH | divided by 40 |
| Skin pair 3 (12 GHz) | 93.14 ohm parallel 1.24 nH | divided by 40 |
| External L | 7.18 nH | divided by 40 |
| Shunt C to ground | 3.29 pF (channel1), 2.95 pF (victim), 3.12 pF (neighbours) | divided by 40, half at the end nodes |
| Dielectric branch 1 (1 GHz) | 1347 ohm series 0.118 pF | R times 40, C divided by 40 |
| Dielectric branch 2 (10 GHz) | 134.7 ohm series 0.118 pF | R times 40, C divided by 40 |
| Cm to each neighbour | 0.17 pF | divided by 40, half at the end nodes |
| Lm to each neighbour | 0.68 nH | K = 0.0948 |

## Measured figures

All figures come from ngspice 45 runs of the bench model, which has no corner. S-parameters are
between 50 ohm ports with the neighbours terminated in 50 ohm at both ends. The delay is the phase
delay of S21, and Z0, R, L, G and C come from the input impedance of channel1 with its far end open
and shorted.

| Quantity | Value | Deck |
|---|---|---|
| Victim \|S21\| at 1, 2, 4, 8, 12 GHz | -2.02, -2.79, -4.00, -6.47, -8.81 dB | benches/channel_ac.sp |
| channel1 \|S21\| at 4 GHz | -3.93 dB | benches/channel_ac.sp |
| Phase delay of S21 at 1, 4, 8 GHz | 184.8, 170.1, 165.1 ps | benches/channel_ac.sp |
| Z0 at 0.1, 1, 4 GHz | 76.2 - j30.5, 54.3 - j9.6, 50.3 - j4.3 ohm | benches/channel_ac.sp |
| R, L, G, C at 4 GHz | 41.5 ohm, 8.52 nH, 1.70 mS, 3.40 pF | benches/channel_ac.sp |
| C at 10 MHz | 3.53 pF | benches/channel_ac.sp |
| NEXT to a neighbour at 4 GHz, largest | -27.9 dB, -26.8 dB at 1.3 GHz | benches/channel_ac.sp |
| FEXT to a neighbour at 4 GHz, 8 GHz | -28.1 dB, -23.5 dB | benches/channel_ac.sp |
| Far-end pulse peak, 1 V source | 0.386 V | benches/channel_pulse.sp |
| Near to far delay at half the peak | 165 ps | benches/channel_pulse.sp |
| Sum of post-cursors at 125 ps spacing | 0.19 of the main cursor | benches/channel_pulse.sp |
| Neighbour pulse, near end and far end | +16.8 / -8.4 mV and +24.5 / -22.2 mV | benches/channel_pulse.sp |
| Pulse from the .ac S21 against the transient | peak 0.07%, rms 0.02% of the peak | both decks |

![Victim loss and crosstalk](plots/channel_loss.png)

The plot is made by scripts/plot_channel.py from benches/channel_ac.sp. FEXT flattens between 200
and 500 MHz, where the internal inductance brings Lm/L down to Cm/C (the extracted L reaches
Lm / 0.05 at about 240 MHz).

The pulse deck takes about 5 s of CPU for 4 ns at a 0.5 ps step. At a 1 ps step the pulse still
matches the .ac result within 0.1% of the peak, so the channel adds about 15 s to a 25 ns lane run.

## Checks

tests/test_channel.py runs both decks in a temporary run folder and checks the victim loss at
4 GHz (4.0 +/- 0.2 dB, also for channel1), the delay (170 +/- 10 ps), C at 4 GHz and at 10 MHz
(3.4 pF +/- 5%), |Z0| at 4 GHz (50 +/- 2.5 ohm), NEXT and FEXT at least 15 dB below the through
path, FEXT within 2 dB of the weak-coupling estimate omega td (Lm/L - Cm/C) / 2 |S21|, and the pulse
computed from the .ac S21 against the transient (peak within 3%, rms difference below 3% of the
peak). It also checks the DRAM and aggressor ports (40 and 48 ohm, off state above 1 Mohm,
0.5 pF) and that benches/channel.sp matches the generator.

We have not run the channel with its open far end in these decks. That case, with the driver and
the DRAM load, is run by the write lane.
