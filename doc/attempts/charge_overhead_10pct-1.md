# Charge overhead at most 10 %, first attempt

## Change

C1 made of three 22.2 um MIM units instead of three 27 um units, about 3.0 pF at tt, 3.37 pF at slow and 2.65 pF at fast instead of 4.4, 5.0 and 3.9 pF.

## Run

`make safe-region` (doc/safe_region.md), on the schematic, at tt, slow and fast with VPP 6 and 9 V, at five gaps from the end of the rising VGN1 to the start of VGN2.

## Result

The overhead is 13.76 % at tt, 13.35 % at slow and 13.91 % at fast at the design gap, against 15.08, 15.41 and 16.3 % (tt, slow, fast) for the design's C1 in the same sweep. Every point is safe, but the tester keeps code 0 at each corner and the drop is 122 to 130 mV, so the gate drive is already more than the trim needs and the trim range no longer reaches the lowest drive.

## Outcome

Missed by 3.4 to 3.9 points. The overhead is (C1 + Cgp6) times the gate drive, plus about 2 % for M1, M4, the legs and OUT's parasitics. With C1 at 3 pF and a drive of 3.3 V that is about 13 pC of 120 pC at VPP 6 V, so a smaller C1 alone cannot reach 10 %.
