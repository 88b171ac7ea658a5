# Real-number model

model/weylift.sv is a timed real-number model of the macro in SystemVerilog, written for Icarus Verilog (`iverilog -g2012`). It steps its own time finely through each edge and coarsely in between, and is meant for records too long for transistors, such as the energy record (doc/energy.md), and for the logic that drives the macro. The parameter files are fitted at VPP 9 V, and model_gp6 judges the gp6 level against the transistors there only. At lower VPP the model's gp6 level departs from the transistors', so a trim emulated on the model at 7.5 V can pick a code one step lower.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| IN | input | logic | input, as at the macro's pin |
| TRIM[2:0] | input | logic | trim code, read at each rising edge |
| VDD, VDDL, VPP | input | real | supplies, V |
| ILOAD | input | real | current sunk from OUT, A |
| CLOAD | input | real | load capacitance, F, in series with LOAD_RESISTANCE |
| OUT | output | real | output voltage, V |
| OUT_LOGIC | output | logic | OUT above VPP/2, unknown until the supplies are valid and then until IN is low or has had an edge |
| VALID | output | logic | VDD, VDDL and VPP within the datasheet's ranges, VPP up to 10 V |
| gp6 | output | real | output PMOS gate, V |
| QVPP | output | real | charge drawn from VPP since time 0, the load's own included, C |
| DROP_1MA | output | real | VPP-to-OUT drop that M6 would give at 1 mA at its present gate drive, V |

The parameter PARAMETERS names the parameter file, and the plusarg `+parameters=FILE` overrides it. LOAD_RESISTANCE is 2 kOhm, the specification's load. QVPP, gp6 and the droop move only at the model's steps, which come at every input or supply change and at least every millisecond, so a bench reads them at a step (for example after `@(dut.last)`).

## Equations

A rising input turns M3 off after d_gn3_fall. The legs start d_pon_rise + d_vgn2 + d_leg_start after the input and remove q_base + code * q_unit from gp6 at an even rate over t_meter, the meter's VGN2 width. While they run and after, the gate drive is

VPP - gp6 = (removed charge - c_gd * (OUT - OUT at the legs' start)) / c_gp6

solved together with the pin at each step, since OUT and the drive depend on each other through M6's gate-drain capacitance. M6 gives I = min(beta6 * ((drive - vth6) * x - x * x / 2), beta6_sat / 2 * (drive - vth6_sat)^2) at a source-drain voltage x below its overdrive, and the pin satisfies I = (OUT - Vload) / LOAD_RESISTANCE + ILOAD, with the load capacitor charged through LOAD_RESISTANCE. DROP_1MA is the triode solution of I = 1 mA.

A falling input ends the legs d_pon_fall after it, and M5 returns the drive linearly to zero between d_pon_fall + d_return_start and d_pon_fall + d_return_end. GN3 ramps from zero to gn3_high through its 50 % point at d_gn3_rise, over gn3_edge / 0.8, and M3 gives beta3 / 2 * (GN3 - vth3)^2 in saturation and its triode current below.

QVPP takes the load capacitor's charge and the sink's current through M6, q_rise + c_rise * drive as the legs end, q_fall + c_fall * drive as gp6 starts to return, and i_static_high or i_static_low over time. In the OUT-high state the drive falls at i_leak / c_hold once the edge has settled.

## Parameters

Each line of a parameter file holds a name, a value, a unit and the deck that measured it. benches/model_check.py fits them at the corner of its run and writes the file into its run folder. `make model-parameters` runs model_check at tt, slow and fast at VPP 9 V and copies the files into model/parameters.txt (tt), model/parameters_slow.txt and model/parameters_fast.txt.

| Name | Unit | Meaning | Deck |
|---|---|---|---|
| d_pon_rise, d_pon_fall | s | IN 50 % to PON 50 %, each edge | front |
| d_gn3_fall, d_gn3_rise | s | IN 50 % to GN3 50 %, each edge | front |
| gn3_high, gn3_edge | V, s | GN3's high level and its 10 to 90 % rise | front |
| beta6, vth6 | A/V2, V | M6 in triode, fitted to the drop at 1 mA over gate drives of 2.8 to 4 V | devices |
| beta6_sat, vth6_sat | A/V2, V | M6 with OUT at VPP/2, fitted over 0.5 to 4 mA | devices |
| beta3, vth3 | A/V2, V | M3 with OUT at VPP/2, fitted over 0.5 to 4 mA | devices |
| c_gp6 | F | charge over a 3.4 V step of gp6 with OUT at VSS | node |
| c_gd | F | charge into gp6 as OUT rises to VPP, over VPP | node |
| c_hold | F | gp6 capacitance for a 50 mV step in the OUT-high state | node |
| i_leak | A | net current into gp6 at a drive of 3.4 V, 0.2 to 10 ms after the step, positive toward VPP | node |
| i_static_low, i_static_high | A | VPP current of the level-up stage and the output pair in each state, same window | node |
| d_vgn2, t_meter, d_leg_start | s | PON 50 % to VGN2 50 %, VGN2's width, and VGN2 to the start of the gp6 ramp | levelup |
| d_return_start, d_return_end | s | PON falling to the ends of gp6's straight-line return | levelup |
| q_unit, q_base | C | charge removed from gp6 by one unit and at code 0, from codes 0 and 7 with c_gp6 and c_gd | levelup |
| q_rise, c_rise, q_fall, c_fall | C, F | VPP charge of each edge beyond the load's own, as a straight line in the drive, from codes 0 and 7 | levelup |

## model_check

model_check is a command bench of signoff/weylift.toml. It runs four block decks of benches/model_check through the corner's models and netlist, in which the level-up stage and the output pair are extracted from their layouts and the translators, the dead-time block, the channel sequencer and the pulse generator are schematics.

| Deck | Blocks | Stimulus |
|---|---|---|
| front.sp | kit buffer, input translator, dead-time block, output pair | one input cycle, gp6 driven through 1 kOhm |
| devices.sp | output pair | dc sweeps of the gate drive of M6 and M3 |
| node.sp | level-up stage and output pair, three copies | gp6 and OUT forced through sources, and each input held at its level in either state, for 10 ms |
| levelup.sp | channel sequencer, pulse generator, level-up stage, output pair, load | PON and GN3 through 1 kOhm, a cycle at code 0 and one at code 7 |

It then runs the whole part (part.sp) as trimmed_part does, with the tester emulation at 27 C and nominal supplies, then at the corner three 100 kHz cycles and a 10 ms high hold at 1 mA, and the model on the same input in Icarus at the tester's code (benches/model_check.sv). It prints each figure of both with the prefixes part_ and model_, the fitted parameters with the prefix fit_, and these comparisons:

| Figure | Definition |
|---|---|
| delay_error_pct | the worse of the two edges of abs(model - transistors) / transistors * 100, propagation delay IN 50 % to OUT VPP/2, worst of the second and third cycles |
| drive_error_mv | VPP minus Vgp6 2 us after the third rising edge |
| charge_error_pct | VPP charge of the third cycle beyond Cload*VPP |
| droop_error_pct | fall of VPP minus Vgp6 from 0.2 to 10 ms into the hold, per millisecond |

## Agreement

The figures below come from `signoff sim signoff/weylift.toml model_check --samples 0 -j 3 --out build/sim/model_final`, which runs each model row's corners and VPP points. The transistor figures are the whole part's, with the level-up stage and the output pair extracted from their layouts and the other blocks schematics, and the model's come from parameters fitted in the same run. The run came before the model took its static current from the input's state rather than from M6's gate drive, a change that moves the model's charge per cycle by under 0.001 pC at these points. It also came before the one-shot was split into the channel sequencer and the pulse generator, so these are the one-shot's figures, and the README's results table gives the model rows of the current cells from the clean-clone run. The corners are tt (27 C, nominal supplies), slow (ss, 0 C, VDD 1.62 V, VDDL 4.5 V, passives high) and fast (ff, 70 C, VDD 1.98 V, VDDL 5.5 V, passives low).

| Figure | tt, 9 V | slow, 9 V | fast, 9 V | slow, 10 V | Row limit |
|---|---|---|---|---|---|
| Tester's code | 2 | 3 | 1 | 3 | |
| Rising delay, transistors (ns) | 22.49 | 27.42 | 20.51 | 25.28 | |
| Rising delay, model (ns) | 22.76 | 28.07 | 20.61 | 26.94 | |
| Falling delay, transistors (ns) | 11.72 | 13.39 | 11.08 | 13.48 | |
| Falling delay, model (ns) | 11.91 | 13.26 | 11.05 | 13.72 | |
| delay_error_pct | 1.61 | 2.38 | 0.46 | 6.55 | 15 (model_delay, model_delay_10v) |
| VPP - Vgp6, transistors (V) | 3.401 | 3.272 | 3.526 | 3.723 | |
| drive_error_mv | 8.3 | 2.4 | 6.9 | 4.2 | 75 (model_gp6) |
| Charge beyond Cload*VPP, transistors (pC) | 20.99 | 21.89 | 20.07 | 25.10 | |
| charge_error_pct | 0.09 | 0.19 | 0.70 | 2.42 | 5 (model_charge) |
| Droop, transistors (mV/ms) | 1.103 | 0.872 | 17.27 | 2.980 | |
| droop_error_pct | 0.05 | 7.76 | 6.81 | 5.67 | 20 (model_droop) |
| Drop at 1 mA after 10 ms, transistors (mV) | 142.2 | 142.3 | 154.3 | 125.6 | 250 (drop_hold) |

One model_check run at tt and VPP 9 V took 81 s on one core: 23 s for the four block decks, 28 s for the tester emulation, 30 s for the whole part's cycles and hold, and under a second for the model.

The model's rows are judged at VPP 9 V at every corner, and model_delay_10v at the slow corner and VPP 10 V as a stretch row. Their limits and reasons are in signoff/weylift.toml. The drop_hold row holds the whole part to the specification's drop limit after a hold fifty times longer than the drop row's.
