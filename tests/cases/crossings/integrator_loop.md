| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator phase margin in reset with the sensor model | at least 55 | 58.2 | deg | ff_hot_low_supply | 58.2 | 58.2 | met on the schematic |
