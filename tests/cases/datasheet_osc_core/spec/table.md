| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| duty cycle of q on the core alone, fed by its nominal bias currents | at least 47, at most 53 | 50.561 | % | ff | 50.097 | 50.561 | met |
