| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 32 on the whole extracted macro, routes between blocks included | at least 1.2709, at most 1.294 | 1.2871 | MHz | tt trim=32 | 1.2871 | 1.2871 | met |
| area of the whole drawn macro, as signoff's LVS measures its layout | no limit | 1.2401e+05 | um2 | the bounding box of aboard_tick | 1.2401e+05 | 1.2401e+05 | measured (stretch) |
