| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| INL, largest magnitude | at most 1 | 0.345 | LSB | ff | 0.123 | 0.345 | met on the schematic |
| INL in every mismatch sample | at most 1 | 0.47 | LSB | tt sample 2 | 0.29 | 0.47 | met on the schematic |
| AVDD rejection at 100 kHz, midscale | at least 40 | 58.25 | dB | ff | 58.25 | 62.5 | met on the schematic |
| carry glitch | at most 1 | 1.3 | LSB | ss | 0.95 | 1.3 | missed on the schematic |
| output noise | no limit | 87.5 | uV | tt | 87.5 | 87.5 | measured (stretch) |
| failed checks of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| offset sigma | at most 1.5 | 0.667 | mV | tt, sigma of 3 samples | 0.667 | 0.667 | met on the schematic |
