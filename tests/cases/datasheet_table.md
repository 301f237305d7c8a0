| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output current noise at 1 kHz, worst branch | at most 40 | 13.557 | pA/rtHz | ff_hot | 12.386 | 13.557 | met on the schematic |
| unity-gain frequency of the V-to-I loop, output lines attached; Cf sets it | at least 0.3, at most 3 | 0.47517 | MHz | ff_rhigh | 0.47517 | 0.91265 | met on the schematic |
| Verilog-A model's noise density at 1 kHz against transistor .noise, same corner, worst branch | at most 2 |  | dB |  |  |  | not measured |
