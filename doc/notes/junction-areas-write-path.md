# Junction areas on the write path

## What was missing

The kit's BSIM-CMG cards carry no junction-capacitance parameters, and no cell gave its FinFETs
junction areas, although schematics are to be simulated with them. An `.ac` run of one NMOS drain
at 0.35 V (tt) shows that the cards do add junction capacitance once an instance carries areas:
a 10-fin device reads 0.11 fF with none and 0.48 fF with 2.2e-15 m² and 810 nm on the drain.

## Change

Every FinFET of tx_mux4, tx_predriver and tx_leg now carries adej, asej, pdej and psej of its fin
count times one fin's source or drain, 6.5 nm of fin by 34 nm between gates at the 54 nm pitch
(2.2e-16 m², 81 nm of edge, about 0.04 fF a fin). A device in a stack is given both junctions,
although it shares one with its neighbour, which errs on the slow side. The kit's own cells
(ser8to4 and tx_phase_buffer) are used as the kit gives them.

## Effect

| Figure (schematic) | Without areas | With areas |
|---|---|---|
| Eye at ss, tap on (lane) | 329.3 mV, 0.822 UI | 328.9 mV, 0.804 UI |
| Eye at tt, tap on (lane) | 342.0 mV, 0.822 UI | 337.5 mV, 0.788 UI |
| Eye at ff, tap on (lane) | 354.4 mV, 0.821 UI | 349.1 mV, 0.787 UI |
| Eye at ss, tap off (lane) | 308.8 mV, 0.728 UI | 261.3 mV, 0.657 UI |
| Pad edge 20-80% at tt (lane_edge) | 12.9 ps | 15.2 ps |
| Time outside 48 ohm ±10% at ss, rise and fall (blocks) | 3.4, 3.8 ps | 7.5, 4.6 ps |
| Write latency at ss (lane) | 0.851 ns | 0.893 ns |

With the areas, the blocks bench at tt gives this cell timing (schematic, recorded with commit
7978ced). tx_predriver has legs=7.5 and drives seven unit legs and the half leg, and the leg
figures are those of leg 0 of the five legs that are on.

| Figure at tt | With areas |
|---|---|
| tx_predriver, in to gpu | 29 to 30 ps |
| tx_predriver, in to gpd | 29 to 31 ps |
| tx_predriver, gpu and gpd edges, 10-90% | 12 to 13 ps |
| tx_leg, segment gate edges, 10-90% | 8 to 10 ps |
| tx_leg, segment gates after gpu and gpd | 5 to 9 ps |

No forced-pad run shows any time above 100 ohm either way. The read path's cells do not carry
junction areas yet (signoff/pending).
