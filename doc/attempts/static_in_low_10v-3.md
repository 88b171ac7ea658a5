# Static VPP current at 10 V, third attempt

## Change

M6 made of two 20 um fingers in the 0.6 um bin, the width at which its leakage at 10 V would fit the 100 nA row.

## Run

`signoff sim signoff/weylift.toml tb_static --corner slow --at vpp=10 --schematic --samples 0` and `signoff sim signoff/weylift.toml trimmed_part --corner slow --at vpp=10 --schematic --samples 0`, each on a copy of the design with the change.

## Result

| Figure | Design | Two 20 um fingers, L 0.6 um |
|---|---|---|
| ivpp_low_na | 150.9 nA | 101.0 nA |
| output pair's share | 149.8 nA | 99.8 nA |
| drop before trim | 181.5 mV (extracted, sign-off run) | 282.8 mV |
| tester | code 3 at slow | no code gives 150 mV, the part is a reject |

## Outcome

Missed. At 40 um the current is still 1 nA over the row, and M6 can no longer give 150 mV at 1 mA within the trim range, so every part is a reject. Meeting both needs about 1.1 V more gate drive, which would move every code's gp6 step deeper by that much and take the crossing stress of 3.87 V to about 5 V before mismatch, against 5.4 V. The row is out of reach with a g5v0d10v5 output PMOS whose gate is held at VPP.
