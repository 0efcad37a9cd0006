| Row | Limit | Status |
|---|---|---|
| Integrator phase margin | at least 55 | met |
