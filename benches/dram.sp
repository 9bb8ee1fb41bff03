* WRITE LOAD
.subckt dram_write_load pad
Cinput pad 0 0.5p
.ends dram_write_load

* READ SOURCE
* The output conductance follows en through a tanh, from 25 mS (40 ohm) down to about 0.25 uS,
* so that releasing the line after a postamble is smooth and the line rings on.
.subckt dram_port src en pad
Boutput 0 pad i = (0.1u + (25m - 0.1u) * 0.5 * (1 + tanh(12 * (v(en) / vdd - 0.5)))) * (v(src) - v(pad))
Cinput pad 0 0.5p
.ends dram_port

* AGGRESSOR SOURCE
.subckt aggressor_port src pad
Routput src pad 48
.ends aggressor_port
