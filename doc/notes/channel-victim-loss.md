# Victim loss with terminated neighbours

scripts/gen_channel.py first set the skin loss so that a single uncoupled line read 4.0 dB at
4 GHz. The victim of channel3 then read -4.07 dB in benches/channel_ac.sp, with both neighbours
terminated in 50 ohm at both ends. Part of the power leaves through the neighbours' ports, where
NEXT and FEXT are each near -28 dB.

## Fix

The generator now cascades the coupled three-line pi sections (6 by 6 chain matrices) and sets the
skin loss on the victim. The victim reads -4.000 dB in ngspice and channel1, the uncoupled DQS
line with the same RLGC, reads -3.93 dB.
