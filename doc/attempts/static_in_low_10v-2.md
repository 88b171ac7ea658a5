# Static VPP current at 10 V, second attempt

## Change

M6 made of two 24 um fingers in the 0.5 um length bin instead of two 30 um fingers in the 0.6 um bin. The 0.5 um bin drives about 24 % more per um.

## Run

`signoff sim signoff/weylift.toml tb_static --corner slow --at vpp=10 --schematic --samples 0` and `signoff sim signoff/weylift.toml trimmed_part --corner slow --at vpp=10 --schematic --samples 0`, each on a copy of the design with the change.

## Result

| Figure | Design | Two 24 um fingers, L 0.5 um |
|---|---|---|
| ivpp_low_na | 150.9 nA | 196.7 nA |
| output pair's share | 149.8 nA | 195.5 nA |
| drop_mv, trimmed | 125.1 mV (extracted, sign-off run) | 127.0 mV |
| stress_v, trimmed | 3.73 V (extracted, sign-off run) | 3.74 V |

## Outcome

Missed by more than before. The 0.5 um bin leaks 4.08 nA per um at ss, 0 C and 10 V in a single-device operating point, 1.7 times the 0.6 um bin, which more than cancels its extra drive.
