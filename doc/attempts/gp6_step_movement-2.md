# gp6 step movement at most 0.3 V, second attempt

## Change

A trip between the design's and the first attempt's, with a 4 um by 0.5 um PMOS and a 0.42 um by 1 um NMOS, and the meter capacitor at 13.5 um sides. The trip then takes part of any VDDL change, so that the VDDL and temperature terms partly cancel.

## Run

`signoff sim signoff/weylift.toml tb_gp6_step --corner tt --at vpp=7.5 --at vddl=4.5,5.5 --at temp=0,70 --schematic --samples 0` on a copy of the design with the change.

## Result

| Step at tt, VPP 7.5 V | VDDL 4.5 V | VDDL 5.5 V |
|---|---|---|
| 0 C | 2.954 V | 3.171 V |
| 70 C | 2.770 V | 2.998 V |

The step spreads by 0.401 V over the four points, with a VDDL term of 0.228 V and a temperature term of 0.184 V.

## Outcome

The two terms trade against each other through the trip's share of VDDL, and at best leave about 0.4 V over VDDL and temperature at one process, before the VPP term of 0.23 V. Missed. Not adopted, since every record of the design would have to be made again for a movement that still misses the aim.
