# Two-inverter coarse cells

The first tapped line used cells of two inverters with 2.6 fF each, about 34 ps a stage at ss. Two faults showed up.

- At ss the first rising edge through tap1 came 3.6 ps later than the steady edges. A node with a 50 ps time constant has not settled when the next edge arrives 125 ps later, so the first edge after the static preamble is slow (1 ps transient, ss, code 16).
- The out high time grew by about 0.8 ps per cell at ff and reached 132 ps at code 127 against 125 ps at the pad. The transmission gates load only the taps, which all have the same polarity, so any rise and fall mismatch of the inverters adds up cell after cell. With equal N and P fins the same drift turned negative and, at ss, shrank the high time to 89 ps (duty runs along the chain at ff and ss, code 127).

## Fix

Each cell now has four inverters with 4 fins N and 5 fins P and a smaller fixed load, about 16 ps a stage at ss. The taps settle within the half period, 4 to 5 balances rise and fall at ss and ff, and the drift along the chain stays within 1 ps. The chain doubled in devices.
