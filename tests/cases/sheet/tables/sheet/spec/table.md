| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reading error after one trim at 30 C (model) | at least -3, at most 3 |  | degC |  |  |  | not measured |
| DC loop gain of the amplifier | at least 60 | 58.2 | dB | slow_cold | 58.2 | 58.2 | missed on the schematic |
| sigma of the core's dVBE over mismatch (extracted core) | at most 0.1666 | 0.11194 | mV | typical, sigma of 30 samples | 0.11194 | 0.11194 | met on the schematic |
| self-checking bench of the trim controller | at most 0 |  | failures |  |  |  | not measured |
| phase margin of the amplifier loop (schematic) | at least 55 | 63.164 | deg | slow_cold | 63.164 | 64.416 | met on the schematic |
| whole run, reading less die temperature (transistors) | at least -3, at most 3 | 0.7348 | degC | fast_hot | -0.0675 | 0.7348 | met on the schematic |
| reading error over mismatch seeds (transistors) | no limit | 0.2549 | degC | typical sample 1 | -1.0873 | 1.1777 | measured on the schematic (stretch) |
