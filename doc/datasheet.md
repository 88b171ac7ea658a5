# weylift datasheet

weylift is a trimmed level-up shifter macro for the SKY130 process. It drives OUT rail to rail between VSS and VPP (6 to 9 V) from a 1.8 V logic input, into the 20 pF and 2 kOhm series load of an electrostatic MEMS micro-valve. The output PMOS gate is set by a metered charge rather than by a supply, so the macro draws no bias current from VPP in either state.

Unless a section names another run, every figure comes from the `signoff run` of each configuration in `.ci/run` on a clean clone of the committed project. In those runs the level-up stage and the output pair are extracted from their drawn layouts, and the translators, the dead-time block and the one-shot are schematics with estimated wire loads between blocks. No figure comes from a model.

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| IN | input | VDD | logic input, from a sky130_fd_sc_hd buffer |
| TRIM0, TRIM1, TRIM2 | input | VDD | trim code, TRIM0 the least significant bit, static in operation |
| OUT | output | VPP | rail-to-rail drive, high when IN is high |
| VDD | supply | | logic supply |
| VDDL | supply | | sequencing logic, limiter lines' headroom and cascode gates |
| VPP | supply | | output supply |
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

The corner columns give the worst value over VPP 6 and 9 V, with the code that the tester emulation picked for the corner (tt 2, slow 3, fast 1). The corners are tt (27 C, nominal supplies), slow (ss, 0 C, VDD 1.62 V, VDDL 4.5 V, passives high) and fast (ff, 70 C, VDD 1.98 V, VDDL 5.5 V, passives low). The crossings column gives the worst over the eight crossings of signoff/weylift_crossings.limits.toml, which pair a process with the opposite temperature, supplies or passives, and where.

| Parameter | Condition | tt | slow | fast | Crossings | Limit | Unit |
|---|---|---|---|---|---|---|---|
| Propagation delay, rising | VPP 9 V | 22.5 | 27.4 | 20.5 | 33.9 (slow_hot) | 60 | ns |
| Propagation delay, falling | VPP 9 V | 11.7 | 13.4 | 11.1 | 16.6 (slow_hot) | 60 | ns |
| VPP charge beyond Cload*VPP | 100 kHz | 16.3 | 16.6 | 15.8 | 20.3 (slow_cold_high) | 25 | % |
| VPP-to-OUT drop at 1 mA | after 200 us high | 151.8 | 158.7 | 155.0 | 194.2 (slow_hot) | 250 | mV |
| VPP minus Vgp6 | edge and hold | 3.40 | 3.28 | 3.53 | 3.87 (slow_cold_high) | 5.4 | V |
| Output PMOS gate drive while OUT is low | | 0.023 | 0.023 | 0.025 | 0.056 (fast_passives_high) | 0.4 | V |
| Static VPP current, IN low | settled | 55.2 | 55.1 | 55.7 | 55.7 (fast_passives_high) | 100 | nA |
| Static VPP current, IN high | settled | 1.2 | 1.1 | 1.9 | 1.9 (fast_passives_high) | 100 | nA |
| Break-before-make, falling edge | gp6 within 0.4 V of VPP to GN3 at 0.5 V | 3.97 | 4.22 | 3.83 | | at least 2 | ns |
| Break-before-make, rising edge | GN3 below 0.5 V to gp6 at VPP minus 1 V | 18.2 | 20.9 | 17.2 | | at least 2 | ns |
| Largest gate-source voltage | every device of the level-up stage and the output pair | 4.93 | 4.43 | 5.44 | | 5.5 | V |
| Largest drain-source voltage | same devices | 9.42 | 9.32 | 9.39 | | 10.5 | V |

With ten fixed mismatch samples at each corner the drop stays at or below 159.9 mV, the gate stress at or below 3.71 V and the whole eight-code trim table at or below 4.23 V, and every sample finds a passing code. At the slow corner with VPP 10 V the delays are 25.3 and 13.5 ns, the charge overhead 12.6 % and the drop 125.1 mV, but the IN-low static current is 150.9 nA, of which the output pair takes 149.8 nA.

The charge overhead misses the specification's 10 % stretch goal at every corner. M5 passes at most 0.002 pC during VGN2.

## Trim

The production trim is done at 27 C with VDD 1.8 V, VDDL 5.0 V and VPP 7.5 V. OUT is held high with 1 mA sunk, and the drop from VPP to OUT is measured 10 us after the rising edge. The tester starts at code 0, steps upward and stops at the first code that gives 150 mV or less, which it keeps. A part with no passing code is a reject and is kept at code 7. The code then stays fixed across supply and temperature. Stopping at the first pass is the recommended procedure, although the whole eight-code table stays below the 5.5 V gate rating at every corner. trim/tester.py emulates the procedure.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Drop at tt (mV) | 169.8 | 158.6 | 148.9 | 141.3 | 133.9 | 128.4 | 123.5 | 119.4 |
| Drop at slow (mV) | 181.5 | 168.7 | 157.9 | 149.3 | 141.1 | 134.9 | 129.4 | 124.9 |
| Drop at fast (mV) | 158.4 | 148.7 | 140.2 | 133.4 | 126.7 | 121.9 | 117.4 | 113.7 |

![Drop against code](plots/drop_against_code.png)

At a fixed code the gp6 step moves by up to 0.78 V over VPP 6 to 9 V, VDDL 4.5 to 5.5 V and 0 to 70 C, most of it with VDDL (doc/gp6_step.md, schematic).

## Timing and the safe region

VGN2 starts 3.3 ns (fast) to 3.6 ns (slow) after the rising VGN1 ends, and C1 is 3.9 to 5.0 pF over the corners. In `make safe-region` (doc/safe_region.md, schematic) every point from three 22.2 um MIM units up, a C1 of 3.0 pF at tt, 3.4 pF at slow and 2.65 pF at fast, is safe at every gap from overlap to about 10 ns. Smaller C1 fails on gate stress.

![Safe region](plots/safe_region.png)

## Power-up and abnormal inputs

IN must stay low until VDD, VDDL and VPP are all valid and the trim code is loaded. OUT is defined from the first input edge after that. With IN low in all six supply orders, the output PMOS never turned on and OUT rose by at most 0.11 V (tb_powerup). With IN high during power-up OUT may end high or low, and VPP minus Vgp6 stayed at or below 3.58 V.

Input pulses of 0.5 to 30 ns, high and low, leave gp6 either at VPP or within 0.036 V of its trimmed level, and the gate stress during them stays at or below 3.56 V (tb_glitch, at the tester's code).

![Rising and falling edge at tt](plots/edges_tt.png)

## Long holds

In the OUT-high state the net leakage on gp6 is a pull-up at every corner and crossing, so a long hold weakens M6 and never raises the gate stress. The drop therefore rises slowly during a hold. The longest OUT-high time is the time at which the drop reaches 250 mV at 1 mA, extrapolated from a 50 ms hold (`make long-hold`, doc/long_hold.md, schematic, at the tester's code).

| Corner or crossing | VPP (V) | Longest OUT-high time |
|---|---|---|
| tt | 9 | 2.07 s |
| tt | 10 | 715 ms |
| slow | 9 | 6.5 s |
| slow | 10 | 510 ms |
| fast | 9 | 58.7 ms |
| fast | 10 | 55.4 ms |
| slow_hot | 9 | 152 ms |
| slow_cold_high | 9 | 15 s |
| fast_cold | 9 | 5.18 s |
| fast_hot_low | 9 | 34.1 ms |
| slow_passives_low | 9 | 5.33 s |
| fast_passives_high | 9 | 77.4 ms |
| sf | 9 | 617 ms |
| fs | 9 | 2.09 s |

A valve held open for longer than the time at its corner needs a refresh, IN taken low and high again, which returns gp6 to its trimmed level.

## Layout

The level-up stage and the output pair are drawn by layout/weylift_core.tcl. weylift_levelup covers 13,641 um² and weylift_outpair 457.8 um², both with zero DRC errors in KLayout and Magic and matched in LVS (`signoff run signoff/weylift_core.toml`).

![Level-up stage](plots/layout_weylift_levelup.png)

![Output pair](plots/layout_weylift_outpair.png)

## Real-number model and energy

model/weylift.sv models OUT, the gp6 level against the trim code, the VPP charge of each edge and the droop of gp6 in holds, from parameters fitted at each corner (doc/model.md). The energy per edge and the average VPP power against toggle rate come from the model, in doc/energy.md.

## Not yet characterised

The trim register is not built yet. The plots were made by `python3 doc/plots.py` from the sign-off run of signoff/weylift.toml.
