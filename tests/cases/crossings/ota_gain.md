| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Integrator amplifier open-loop gain at vint = vcmd - 0.26 V | no limit | 60.832 | dB | ff_hot_low_supply | 60.832 | 60.832 | measured on the schematic (stretch) |
| Integrator amplifier open-loop gain at vint = vcmd + 0.26 V | no limit | 68.156 | dB | ff_hot_low_supply | 68.156 | 68.156 | measured on the schematic (stretch) |
