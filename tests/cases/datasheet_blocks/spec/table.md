| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest trim step of the drawn dac array alone, share of frequency, over all 64 codes | at most 1 | 0.958 | % | tt | 0.958 | 0.958 | met |
| share of a 10 uA fm current that the drawn fm mirror adds to i1, against its design value of 1/4 | at least 0.245, at most 0.255 | 0.2516 |  | tt | 0.2516 | 0.2516 | met |
| drawn timing resistor at tt, fed with 10 uA from mid-rail | at least 28260, at most 29410 | 28890 | Ohm | tt | 28890 | 28890 | met |
| drawn timing capacitor at tt, from its admittance at 1 MHz | at least 9.81, at most 10.21 | 10.05 | pF | tt | 10.05 | 10.05 | met |
| slower of the rising and falling delays of the drawn level_up, from the 1.2 V input to y | at most 8 | 2.91 | ns | tt | 2.91 | 2.91 | met |
| rising minus falling delay of the drawn level_down | at least -0.5, at most 0.5 | 0.084 | ns | tt | 0.084 | 0.084 | met |
