# gp6 step movement at most 0.3 V, third attempt

## Change

Every leg cascode and the meter's cascode made 3 um by 2 um instead of 3 um by 1 um, to lower the impact-ionisation current that the legs add above about 5 V of drain-source voltage and the meter never sees.

## Run

`signoff sim signoff/weylift.toml tb_gp6_step --corner tt --at vpp=6,9 --at vddl=5.0 --at temp=27 --schematic --samples 0` on a copy of the design with the change, and on the design itself.

## Result

| Step at tt, VDDL 5.0 V, 27 C | VPP 6 V | VPP 9 V | VPP term |
|---|---|---|---|
| design | 3.340 V | 3.567 V | 0.227 V |
| 2 um cascodes | 3.369 V | 3.617 V | 0.248 V |

## Outcome

The VPP term grows by 21 mV, as the longer cascode's channel charge adds to what it cuts. The VPP term comes from the legs' drains, which follow gp6 up to VPP, while the meter's drain stays below VDDL. A meter that saw the same drain voltage would put VPP on the meter and its trip. With the VPP term at 0.23 V and the VDDL and temperature terms at 0.4 V or more in every trip tried, the 0.3 V aim is out of reach with a charge meter referenced to VDDL.
