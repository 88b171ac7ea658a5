# Charge overhead at most 10 %, third attempt

## Change

M6 made of two 34 um fingers at L 0.6 um instead of two 30 um fingers, so that less gate drive gives the trimmed drop and gp6 swings less on each edge.

## Run

`signoff sim signoff/weylift.toml trimmed_part --corner slow --at vpp=6 --schematic --samples 0` on a copy of the design with the change, the corner and VPP where the design's overhead is highest. `signoff sim signoff/weylift.toml tb_m6_leakage --corner fast --at vpp=9 --schematic --samples 0` on the same copy.

## Result

| Figure | Design, two 30 um fingers | Two 34 um fingers |
|---|---|---|
| overhead_pct | 15.42 % | 14.09 % |
| code | 3 | 1 |
| drop_mv | 159.3 mV | 161.3 mV |
| stress_v | 2.97 V | 2.66 V |
| m6_leakage_na at fast, VPP 9 V | 54.4 nA (extracted, sign-off run) | 61.6 nA |

## Outcome

Missed by 4.1 points, and M6 then takes 61.6 nA of its 65 nA share of the static budget. Each further micrometre of M6 costs about 0.9 nA of that share at the fast corner while the overhead falls by only about 0.17 points, so the 3.4 nA left in M6's share buys about 0.7 points and the overhead stays above 13 %. The row is out of reach with this architecture, where the gate drive is stored on C1 and refilled from VPP on each rising edge.
