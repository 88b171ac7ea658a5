# weylift

weylift is a trimmed, low-power level-up shifter macro for the SKY130 process. It turns a 1.8 V logic input into a rail-to-rail drive of 6 to 9 V for the electrostatic MEMS micro-valve of a wearable drug-delivery patch. The output PMOS gate is set by dynamic charge control with break-before-make: on a rising input, two short pulses first return the gate node gp6 to VPP and then let trimmed pull-down legs remove a set charge, and on a falling input a static pull-up holds gp6 at VPP before the output NMOS turns on. Its main figure is the VPP charge per output cycle beyond the load's own.

```
             VDD           VDDL                                 VPP
  IN  --> translator --> dead-time --PON--> one-shot --VGN1/VGN2--> level-up --GP6--> output --> OUT
 TRIM[2:0] -> 3 translators ---------------------TRIMH[2:0]------> stage    <--GN3--  pair
                                  |                  `--HOLD------^ M1 M2 M4 M5 C1    M6 M3
                                  `-----------------GN3-----------------------------------^
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs the process kit under `$PDK_ROOT` (sky130A), ngspice, Python 3 and `signoff`, the sign-off command installed on this machine. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make signoff` | the main job, the whole characterisation with `signoff run signoff/weylift.toml` |
| `make test` | the project's own tests (installs pytest when it is missing) |
| `make sim BENCH=trimmed_part CORNER=tt` | one bench at one corner while designing |

## Files

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level weylift.spice |
| benches/ | ngspice decks and the trimmed_part command bench with its measurement code |
| trim/ | tester.py, the production tester emulation |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests, with own inputs in tests/cases/ |
| doc/ | design review table and design notes |
