| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at mid code (trim = 32), untrimmed, typical | at least 1.1875, at most 1.3125 | 1.2865 | MHz | tt | 1.2865 | 1.2865 | met on the schematic |
| frequency at code 63 lies at or above 1.25 MHz | at least 1.25 | 1.2844 | MHz | ss trim=63 | 1.2844 | 1.8818 | met on the schematic |
| transistor frequency error at the code that the trim search chose on the model | at most 1.5 | 0.42 | % | tt | 0.42 | 0.42 | met on the schematic |
| frequency drift from 27 C, 3.3 V over temperature and supply, code held | at most 2 | 1.44 | % | ss temp=125 vdd=3.0 | 0.35 | 1.44 | met on the schematic |
| frequency drift from 27 C over temperature at 3.3 V, code held | at most 1 | 1.113 | % | ff temp=125 vdd=3.3 | 0.48 | 1.113 | missed on the schematic (stretch) |
| duty cycle at the 1.2 V output, mean +- 3 sigma of mismatch | at least 47, at most 53 | 50.456 | % | tt trim=63, 3sigma of 4 samples | 49.878 | 50.456 | met on the schematic |
| first full-swing output edge after the supply crosses 3.0 V, in 800 ns periods | at most 3 | 0.7667 |  | ss | 0.3606 | 0.7667 | met on the schematic |
| model frequency against transistor frequency, worst of codes 0, 32 and 63 | at most 1 | 0.63 | % | ss | 0.38 | 0.63 | met on the schematic |
| period jitter, estimated from .noise at the comparator inputs | at most 200 | 422.7 | ps | ss | 351.6 | 422.7 | missed on the schematic (stretch) |
| drawn core area (both DVCCTAs) | no limit | 42355 | um2 | the bounding box of osc_core | 42355 | 42355 | measured (stretch) |
| self-checking bench of the trim search around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed trim search, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| largest X-branch current of a DVCCTA in either direction, on the DVCCTA schematic alone | at most 30 | 3.1771 | uA | ff | 2.9552 | 3.1771 | met |
| rising minus falling delay of level_down | at least -1, at most 1 | 0.292 | ns | ss | -0.15 | 0.292 | met on the schematic |
