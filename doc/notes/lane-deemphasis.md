# De-emphasis in the write lane

The reworked driver (tx_driver-transition-2.md) met the eye at ss without de-emphasis before the
write path carried junction areas. With them the eye at ss without the tap is 261.3 mV and
0.657 UI, 11 mV over the specification's height, and the rising and falling crossings sit
2.1 ps late and 2.3 ps early. With the tap on the same run gives 328.9 mV and 0.804 UI, with
crossings within 1.1 ps, at 0.243 against 0.189 pJ/bit. The lane therefore runs with de-emphasis
on, which is the setting in the datasheet, and `make deemphasis-off` keeps the other case recorded.

| Run at ss (lane, schematic, 160 bits) | Errors | Eye | Crossing offsets, rise and fall | Energy |
|---|---|---|---|---|
| tap on | 0 | 328.9 mV, 0.804 UI | +1.00, -1.04 ps | 0.243 pJ/bit |
| tap off | 0 | 261.3 mV, 0.657 UI | +2.14, -2.28 ps | 0.189 pJ/bit |

The tap leg's predriver is the same cell with legs=1, so its gates switch with the bit legs'
gates rather than ahead of them. The single-one marker word that opens the lane runs with the tap
on, and the bits after it compared in place show that the tap nibble leaves in the right windows
(DR28).
