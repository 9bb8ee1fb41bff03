# Internal inductance of the skin branches

We first used a DC resistance of 4 ohm for the 25 mm line and put the lowest skin R-L pair at
100 MHz. The element values that scripts/gen_channel.py wrote into the header of
benches/channel.sp showed 19.5 nH in the skin pairs at DC, against 7.1 nH of external inductance.
The pairs were assumed to add resistance only, but each pair is an inductor below its corner.

The skin effect does carry an internal reactance equal to its resistance, so 41 ohm at 4 GHz
brings 1.6 nH there, and the DC internal inductance of a conductor grows with the ratio of its
high-frequency to its DC resistance. A 4 ohm line with 10 times that at 4 GHz is an extreme case.

## Fix

The DC resistance is now 8 ohm and the pair corners are 0.2, 1.5 and 12 GHz. The pairs hold
11.8 nH at DC and 1.3 nH at 4 GHz. The line still reads 76 - j30 ohm at 100 MHz in
benches/channel_ac.sp, which is what heavy skin loss does to a line below its skin onset. It is
kept, because a sqrt(f) conductor loss of this size brings it.
