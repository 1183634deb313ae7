| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest frequency reached | at least 4 | 4.0316 | GHz | ss | 4.0316 | 4.3748 | met |
| Largest distance of a band's VCO gain from the mean | at most 15 | 17.6 | % | ff | 5.4 | 17.6 | missed |
| Fallback mode: lowest frequency reached | no limit | 2.4112 | GHz | tt | 2.355 | 2.5043 | measured (stretch) |
| Integrated jitter, stretch bound | at most 4 | 2.7442 | ps | tt | 2.3928 | 2.7442 | met (stretch) |
| Supply power of the locked loop at 4.0 GHz | at most 12 | 2.554 | mW | tt | 2.554 | 2.554 | met |
| Failed checks in the logic bench | at most 0 | 38 |  | tt | 38 | 38 | missed |
| Worst setup slack of the logic after routing, 250 MHz | at least 0 |  | ns |  |  |  | not measured |
| Project row: net charge per reference cycle of skews +100 and -100 ps | at most 3 | 53.5 |  | ss | 35.4 | 53.5 | missed |
