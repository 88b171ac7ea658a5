# weylift datasheet

weylift is a trimmed level-up shifter macro for the SKY130 process. It drives OUT rail to rail between VSS and VPP (6 to 9 V) from a 1.8 V logic input, into the 20 pF and 2 kOhm series load of an electrostatic MEMS micro-valve. The output PMOS gate is set by a trimmed charge rather than by a supply, so the macro draws no bias current in either state. Every figure below is from `signoff run signoff/weylift.toml` on the schematic netlists with estimated wire loads, unless a section names another bench. No figure is from a drawn or extracted layout yet.

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| IN | input | VDD | logic input, from a sky130_fd_sc_hd buffer |
| TRIM0, TRIM1, TRIM2 | input | VDD | trim code, TRIM0 the least significant bit, static in operation |
| OUT | output | VPP | rail-to-rail drive, high when IN is high |
| VDD | supply | | logic supply, 1.62 to 1.98 V |
| VDDL | supply | | sequencing logic and cascode gates, 4.5 to 5.5 V |
| VPP | supply | | output supply, 6 to 9 V |
| VSS | ground | | |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| VDDL | 4.5 | 5.0 | 5.5 | V |
| VPP | 6 | 7.5 | 9 | V |
| Temperature | 0 | 27 | 70 | C |
| Input rate | | 100 | | kHz |

## Characteristics

The figures are the worst over VPP 6 and 9 V at each corner, with the code that the tester emulation picked for that corner. The corners are tt (27 C, nominal supplies), slow (ss, 0 C, VDD 1.62 V, VDDL 4.5 V, passives high) and fast (ff, 70 C, VDD 1.98 V, VDDL 5.5 V, passives low).

| Parameter | Condition | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|---|
| Propagation delay, rising | VPP 9 V | 21.8 | 23.7 | 21.8 | 60 | ns |
| Propagation delay, falling | VPP 9 V | 7.9 | 8.8 | 7.5 | 60 | ns |
| VPP charge beyond Cload*VPP | 100 kHz | 14.7 | 15.8 | 13.5 | 25 | % |
| VPP-to-OUT drop at 1 mA | after 200 us high | 152.4 | 145.6 | 165.5 | 250 | mV |
| VPP minus Vgp6 | edge and hold | 4.38 | 4.46 | 4.33 | 5.4 | V |
| Output PMOS gate drive while OUT is low | | 0.060 | 0.117 | 0.042 | 0.4 | V |
| Static VPP current, IN low | settled | 65.2 | 60.2 | 71.7 | 100 | nA |
| Static VPP current, IN high | settled | 0.77 | 0.76 | 1.35 | 100 | nA |
| Trim code picked | 27 C, nominal | 3 | 5 | 1 | | |

With ten fixed mismatch samples at each corner the drop stays at or below 167.7 mV and the gate stress at or below 4.49 V, and every sample keeps the code of its corner. At the slow corner with VPP 10 V the delays are 22.5 and 8.9 ns, the charge overhead is 11.4 % and the drop 126.6 mV, but the IN-low static current is 164.2 nA, since M6 alone leaks about 170 nA at 10 V.

## Trim

One code step moves VPP minus Vgp6 by 0.27 to 0.30 V, and code 0 gives 2.98 V (slow) to 3.68 V (fast) (tester emulation at 27 C, VPP 7.5 V). The production trim is done at 27 C with VDD 1.8 V, VDDL 5.0 V and VPP 7.5 V. OUT is held high with 1 mA sunk, and the drop from VPP to OUT is measured 10 us after the rising edge. The tester starts at code 0, steps upward and stops at the first code that gives 150 mV or less, which it keeps. Stopping there keeps the gate stress during the sweep below the 5.5 V rating, because the codes above the kept one take gp6 further down. A part with no passing code is a reject and is kept at code 7. The code then stays fixed across supply and temperature. trim/tester.py emulates this procedure on a table of drop against code.

![Drop against code](plots/drop_against_code.png)

## Power-up and abnormal inputs

IN must stay low until VDD, VDDL and VPP are all valid and the trim code is loaded. OUT is defined from the first input edge after that. In tb_powerup, with IN low in all six supply orders, the output PMOS never turned on, OUT rose by at most 0.12 V and VPP minus Vgp6 stayed at or below 3.51 V. With IN high during power-up, OUT ended high in only two of the six orders, which is why IN must stay low.

Input pulses of 0.5 to 30 ns, high and low, leave gp6 either at VPP or within 0.03 V of its trimmed level (tb_glitch, code 3), and the gate stress during them stays at or below 5.10 V at the fast corner.

![Rising and falling edge at tt](plots/edges_tt.png)

## Long holds

In `make long-hold` (tb_long_hold, code 3, gmin 1e-15 S), a 50 ms IN-low hold keeps the output PMOS gate drive within 2 mV of zero at every corner and VPP 9 and 10 V. In the following 50 ms OUT-high hold at 1 mA, VPP minus Vgp6 moves by -0.59 V at the fast corner (M6 weakens, the drop rises from 136 to 147 mV), by -0.004 V at tt and by +0.013 V at the slow corner. The slow corner therefore still drifts towards more stress, by about 0.25 V a second, so the longest high time is not stated yet. The record is in doc/long_hold.md.

## Not yet characterised

The crossings outside the three corners, the safe-region sweep of C1 against the VGN1-to-VGN2 delay and the drawn layout are not characterised yet. The largest gate-source voltage of the output and restore devices reaches 5.56 V at the fast corner, where GN3 and VGN1 overshoot the 5.5 V VDDL rail by about 60 mV on their edges.

The plots were made by `python3 doc/plots.py` from the same run.
