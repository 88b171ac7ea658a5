# Static VPP current at 10 V, first attempt

## Change

M6 made of two 40 um fingers in the 0.8 um length bin instead of two 30 um fingers in the 0.6 um bin. The wider device gives the same drive at 27 C in the longer bin.

## Run

`signoff sim signoff/weylift.toml tb_static --corner slow --at vpp=10 --schematic --samples 0` and `signoff sim signoff/weylift.toml trimmed_part --corner slow --at vpp=10 --schematic --samples 0`, each on a copy of the design with the change, and tb_static on the design itself.

## Result

| Figure | Design | Two 40 um fingers, L 0.8 um |
|---|---|---|
| ivpp_low_na | 150.9 nA | 206.7 nA |
| output pair's share | 149.8 nA | 205.5 nA |
| drop_mv, trimmed | 125.1 mV (extracted, sign-off run) | 120.6 mV |
| stress_v, trimmed | 3.73 V (extracted, sign-off run) | 3.83 V |

## Outcome

Missed by more than before. With M6's gate on VPP and OUT on VSS, M6 leaks by gate-induced drain current, which scales with its width. A single-device operating point at ss and 0 C with 10 V across gives 2.39 nA per um in the 0.6 um bin, 2.50 nA per um in the 0.8 um bin and 3.92 nA per um in the 1.0 um bin, while the drive per um falls with length, so the longer bins leak more for the same drive.
