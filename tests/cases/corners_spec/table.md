| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| enable to within 0.5 mV of the settled output into 20 pF, output and bias starting from off | at most 5 | 1.6 | us | fast_cold | 1.6 | 1.6 | met on the schematic |
| mean trim step from code 0 to 31 at VREF = 1.2 V, 0.25 mV within 5%, programmed at the corner | at least 0.2375, at most 0.2625 | 0.2484 | mV | fast_cold | 0.2484 | 0.2484 | met on the schematic |
| bias current within 10% of its settled value, from enable and from a supply ramp | at most 5 |  | us | fast_cold |  |  | error |
