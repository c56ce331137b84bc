| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre frequency, geometric mean of the -3 dB edges, narrow range (model) | at least 257.4, at most 262.6 |  | kHz |  |  |  | not measured |
| OTA with its ladder feedback and load settles to 0.1% of a 0.5 V differential step, worst integrator position (extracted) | at most 100 | 88.25 | ns | ss_cold | 61.5 | 88.25 | met on the schematic |
| Supply current at 1.8 V and 27 C, clocked, from a transient (schematic) | at most 3 | 1.75 | mA | tt | 1.75 | 1.75 | met on the schematic |
| Untrimmed output differential offset from reset, no input, narrow range: \|DC\| of the sampled output over the last 400 of 600 periods, fitted with a ring at 250/260/270 kHz; 20 mV, the figure the datasheet quotes: 2% of the 0.9 V differential swing (0.45 V a side), so the offset takes little of the room the pilot tone needs at the tone detector's input (whole filter, extracted integ) | at most 20 | 7.5 | mV | tt sample 1 | 0.25 | 7.5 | met on the schematic |
| OTA differential DC gain at outputs vcm +-0.45 V a side against the gain at vcm, inputs at vcm, SC-integrator network (design review D2) (schematic) | at most 6 | 9.75 | dB | ss_hot | 2.75 | 9.75 | missed on the schematic |
| Gain from n x 4 MHz +-260 kHz (n = 1, 2) to 260 kHz, the furthest from the in-band gain: the figure the interface quotes when it asks the source for 50 dB there (ideal-element ladder) | at least -1.5, at most 1.5 | 0.125 | dB | tt | 0.125 | 0.125 | met |
