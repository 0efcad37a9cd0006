| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator phase margin in reset with the sensor model | at least 55 | 52.1 | deg | ff_hot_low_supply | 52.1 | 52.1 | missed on the schematic |
