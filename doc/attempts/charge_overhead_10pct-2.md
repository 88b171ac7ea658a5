# Charge overhead at most 10 %, second attempt

## Change

C1 made of three 12.75 um or three 18.09 um MIM units, about 1 pF and 2 pF at tt.

## Run

`make safe-region` (doc/safe_region.md), on the schematic, at tt, slow and fast with VPP 6 and 9 V.

## Result

| C1 at tt | Overhead | VPP minus Vgp6 |
|---|---|---|
| about 1 pF | 8.35 to 11.87 % | 8.55 to 9.13 V |
| about 2 pF | 13.23 to 13.72 % | 5.20 to 6.65 V |

## Outcome

Rejected. With 1 pF the overhead falls to 8.35 % at some points, but the rising-edge feedthrough from OUT through M6's gate-drain capacitance then drives gp6 to within a volt of VSS, far beyond the 5.4 V gate stress row. With 2 pF the overhead is no lower than with 3 pF, because the tester picks code 0 and the gp6 swing grows, and the stress is still missed at every corner.
