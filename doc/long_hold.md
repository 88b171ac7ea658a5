# Long-hold record

`make long-hold` runs tb_long_hold at tt, slow and fast with VPP 9 and 10 V: a 50 ms IN-low hold, then a 50 ms OUT-high hold with 1 mA sunk, at code 3, on the schematic netlists. The bench sets gmin to 1e-15 S, because ngspice's default puts about 4 pA across every junction on gp6, which is more than the real leakage below 70 C. The figures below are from that run of the committed cells.

| Corner | VPP (V) | IN-low gate drive (V) | IN-low VPP current (nA) | VPP minus Vgp6 after the edge (V) | after 50 ms (V) | Drop after the edge (mV) | after 50 ms (mV) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.0014 | 64.8 | 4.371 | 4.368 | 139.8 | 140.0 |
| tt | 10 | 0.0014 | 176.9 | 4.659 | 4.607 | 133.9 | 135.0 |
| slow | 9 | 0.0017 | 59.8 | 3.896 | 3.909 | 147.6 | 147.4 |
| slow | 10 | 0.0017 | 163.7 | 4.254 | 4.268 | 137.8 | 137.6 |
| fast | 9 | 0.0006 | 71.2 | 5.071 | 4.484 | 136.0 | 146.7 |
| fast | 10 | 0.0008 | 193.2 | 5.289 | 4.532 | 132.8 | 145.7 |

At the fast corner the net leakage into gp6 is a pull-up, so M6 weakens during a long hold, as the plan requires. At the slow corner it is a pull-down of about 1 pA, which adds about 0.25 V of stress a second. This is listed as open in signoff/pending.
