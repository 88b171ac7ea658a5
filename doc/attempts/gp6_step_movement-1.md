# gp6 step movement at most 0.3 V, first attempt

## Change

A trip led by its PMOS, so that VGN2 ends when the meter has fallen one PMOS threshold below VDDL and the meter swing no longer scales with VDDL. The trip PMOS is 8 um by 0.5 um and the trip NMOS 0.42 um by 4 um, against 2 um by 0.5 um each in the design. The meter capacitor grows from 10.2 um to 16.2 um sides, so that the smaller swing removes about the same charge per unit.

## Run

`signoff sim signoff/weylift.toml tb_gp6_step --corner tt --at vpp=7.5 --at vddl=4.5,5.5 --schematic --samples 0` and `--at vddl=5.0 --at temp=0,70`, then `signoff sim signoff/weylift_crossings.toml trimmed_part --corner slow_hot --schematic --samples 0`, each on a copy of the design with the change. The design itself was run the same way for the first pair.

## Result

| Figure at tt, VPP 7.5 V | Design | PMOS-led trip |
|---|---|---|
| step at VDDL 4.5 V, 27 C | 3.118 V | 3.155 V |
| step at VDDL 5.5 V, 27 C | 3.694 V | 3.226 V |
| VDDL term | 0.576 V | 0.072 V |
| step at 0 C, VDDL 5.0 V | | 3.300 V |
| step at 70 C, VDDL 5.0 V | | 3.005 V |
| temperature term | 0.046 V (doc/gp6_step.md) | 0.295 V |

At slow_hot the trimmed part keeps code 4 and its drop is 187.4 mV at VPP 6 V, within the 250 mV row.

## Outcome

The VDDL term falls eightfold, but the swing is now a PMOS threshold, which falls by about 0.3 V from 0 to 70 C and takes the gate drive with it. The temperature term alone nearly reaches the 0.3 V aim, before the VPP term of 0.23 V is added. Not adopted.
