| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pair current after a 100 us ramp of both supplies, over its design value | at least 0.8, at most 1.2 |  |  |  |  |  | not measured |
| overshoot of the pair current after a 10% step of the reference current: the beta-helper loop's stability | at most 20 |  | % |  |  |  | not measured |
