# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix that followed. Entries that a later change has superseded say so.

## Rising-edge feedthrough with a 1 pF C1

With C1 at 1 pF, the core bench showed VPP minus Vgp6 reaching 5.3 to 6.1 V at the end of VGN2 and settling 2.3 V lower once OUT had risen. The drift region of the g5v0d10v5 PMOS gives M6 an effective gate-drain capacitance near 0.3 to 0.45 pF in triode, far above the thin-oxide estimate, so the feedthrough term Cgd/(C1+Cgd) was about 0.25. C1 became two 27 um MIM units (about 3 pF), and the leg current was spread over a longer VGN2 so that OUT rises while the legs still conduct. C1 has since grown to three units (see the entry on short low pulses).

## Long-channel trim units

Units of 5 um by two 20 um limiters in series set about 80 uA, but their channel charge kept flowing out of gp6 for about 30 ns after VGN2 ended, so the removed charge overshot by more than 1 V and depended on the code. The unit became a 1 um by 8 um limiter over a 1 um switch. It has since been replaced by a 3 um by 2 um limiter on a pulsed line under a 3 um by 1 um cascode.

## M5 slow release

After VGN1 ended, the M4 diode alone took microseconds to bring gp4 back to VPP, and M5, sixteen times M4, kept pulling gp6 up by about 0.8 V within 10 us. A small PMOS with its gate on gp6 pulls gp4 to VPP as soon as gp6 falls. It is long enough that M1 still overpowers it at the start of the falling edge.

## Static current from a wrong operating point

In tb_static, the second code's run after `reset` started from an operating point with both output devices on, and read 5.4 mA. Every bench ramps VDD, VDDL and VPP from zero over 10 us, so no run depends on which solution the operating point finds.

## Translator output floating without VDD

A first translator buffered YB from the cross-coupled node that only the VDD-side pull-down drives. With VDD absent that node sat near 2 V and YB read 4.2 V. YB is buffered from Y, and the cross-coupled PMOS are skewed 4 to 1 so that Y powers up low.

## Time-step error at the end of VGN2

VGN2 ends when the meter node, discharged as a slow linear ramp, crosses its trip point. With ngspice's default tolerance the steps grew so long on that ramp that the end of VGN2 moved by up to 1.4 ns from one code to the next. The gp6 step bench showed the same fault again without the tighter tolerance, 0.1 to 0.3 V between two identical edges. Without it tb_levelup let VGN2 run on until gp6 reached VSS at the slow corner and VPP 9 V, and gave steps 2 times apart on two identical sequences. Reltol is set to 1e-4 once, in the [spice] section of each sign-off configuration, which holds VGN2 to within 0.05 ns of the fine-step result and the gp6 step to within 4 mV between sequences.

## Meter reset after a short low pulse

A low input pulse of 2 to 5 ns leaves the dead-time block only a few nanoseconds between sequences. A 0.42 um meter reset could not recharge the meter in that time, so the next VGN2 tripped early. The reset and its charge-cancelling dummy are 2 um wide.

## Long OUT-high hold pulled gp6 down

The first 50 ms OUT-high hold showed gp6 falling by 1.6 V at the fast corner. The leg switches, then 0.5 um long, leaked about 100 pA from gp6 at 70 C, and the release PMOS keeps M5 fully off in that state, so nothing pulled back. The switches were made 2 um long and a 40 um off PMOS keeper was added. At 0 C the bench still showed a pull-down, which turned out to be ngspice's gmin of 1e-12 S across every junction, about 4 pA for each drain on gp6. The long-hold bench sets gmin to 1e-15 S. The keeper has since been replaced (see the last entry).

## Hold leg too weak at 0 C without gmin

With gmin at 1e-15 S, the IN-low hold at the slow corner let gp6 sag 0.72 V below VPP and drew 274 nA, because the hold reference, biased near 4 V, leaked far less than the disabled trim units whose drains sit at VPP. Copies of a disabled leg unit hang on gp4 with their drains near VPP, so their leakage tracks the legs' own. There are fifteen of the present unit.

## M6 against its leakage share

M6 at 40 um and L 0.5 um leaked 70.7 nA at the fast corner, above its 65 nA share of the static budget. A 36 um M6 leaked 63.6 nA, but the trim then rejected the slow part and the fast stress rose to 5.13 V. The kit's 0.6 um length bin leaks a third of the 0.5 um bin's gate-induced drain current and drives more, so M6 became two 30 um fingers at 0.6 um. It leaks 54.4 nA at the fast corner (tb_m6_leakage) and needs 3.1 to 3.4 V of gate drive for 150 mV at 1 mA at 27 C, against 3.75 to 4.21 V before. The drive of that bin changes steeply with finger width between 23 and 30 um, so the finger width is not a free choice near that range.

## Impact ionisation in the leg cascodes

With the limiter gates on a pulsed VDD line, the gp6 step at a fixed code still rose by 0.27 V from VPP 6 to 9 V. One leg unit carries 68.6 uA with its drain between 4 and 7 V, 73 uA at 8 V and 89 uA at 9 V, because impact ionisation in the cascode adds drain current above about 6 V of drain-source voltage, which the replica, whose drain stays below VDDL, never sees. A 4 um cascode made the VPP term larger, not smaller, through its channel charge. The unit keeps its 1 um cascode, and the VPP term is recorded with the gp6 step.

## Kick capacitor too small for gp4

The kick of 150 fF lifted gp4 only to VPP minus 1.2 V at the end of the rising VGN1, because gp4 carries about 220 fF (sixteen M5 gates, M4, the release and the drains of the match units). M5 then supplied gp6 during VGN2. The kick capacitor is an 11 um MIM unit, about 260 fF.

## Kick capacitor slowing the falling edge

With the larger kick capacitor and KICK high on the falling edge, M1 had to pull the kick capacitor down with gp4, and gp6 was still 1.5 to 2.2 V short of VPP when GN3 rose (output PMOS gate drive of 1.15 V with OUT low at VPP 6 V). KICK now falls at the start of both VGN1 pulses, which throws gp4 down, and rises fast only at the end of the rising one. After the falling pulse it rises over about 200 ns, so M5's tail still finishes gp6.

## Restore node refilling from gp4

After the kick, M5 still passed 1.06 pC during VGN2 at the fast corner and VPP 6 V, because the restore node, pulled to VSS by M1, refilled from gp4 through the 5 um by 10 um restore cascode and drew gp4 down again. A 2 um by 5 um cascode sets nearly the same current with a fifth of the channel, and M5 passes at most 0.002 pC.

## Gate lines above VDDL

GN3 and VGN1 rested on VDDL and rose above it by up to 60 mV on their falling edges, because the edge that turns the driver over injects charge into the line before the line moves. At VDDL 5.5 V this exceeds the 5.5 V gate rating of M3 and M1. A cascoded pull-down with a late PMOS turn-off still overshot by 1.4 mV through the cascode's own channel charge, since any charge lifts a node that rests exactly on the rail. The drivers of GN3, VGN1 and HOLD pull up from an NMOS follower a threshold below VDDL instead, which leaves room for the injected charge.

## M3 weakened by the lower GN3

With GN3 about 1.3 V below VDDL, M3 at 8 um sank too little to pull OUT through VPP/2 against the charged load at the slow corner, and the falling delay rose from 9 to 24 ns at VPP 9 V. M3 is two 8 um fingers.

## Power-up with VDDL last

With VDD and VPP up before VDDL, the line drivers, VDD inverters fed from VDDL logic that was still unpowered, drove every limiter line to VDD, and the legs emptied gp6 as VDDL ramped. M6 conducted for 78 us and gp6 reached 9 V below VPP. Each line is pulled up by an NMOS follower from VDD whose gate comes from VDDL, and a long NMOS on VDD holds an undriven line low.

## Meter trip near the replica's triode edge

The first trip inverter switched with the meter at 1.0 V, where the replica's limiter, with its gate at VDD, leaves saturation. A stronger trip PMOS moves the trip to 1.6 to 1.8 V.

## Replica node on VSS after the trip

The meter latch pulled the meter to VSS after the trip, so the replica cascode's source sat on VSS with VDDL on its gate. Excursions of 0.1 mV below VSS, inside the solver's tolerance, read as 5.5001 V of gate-source voltage at VDDL 5.5 V. The trip now sets a latch that holds VGN2 off, and the meter is returned to VDDL at once.

## Power-up stress that came from the time step

With IN high and VDD the last supply to ramp, tb_powerup gave 5.9 to 9.0 V of VPP minus Vgp6 at tt and fast, but not on every rerun of the same deck. The first edge comes at VDD of about 0.9 V, and in those runs the trip latch set and fell back within a nanosecond, the meter was restored, and VGN2 ran on for a second full meter ramp. The same case with a 5 ns step limit, with reltol 1e-5 or with Gear integration stays at 3.2 to 3.4 V, so the fall-back is trapezoidal ringing. A 20 ns step limit alone still let it happen at the fast corner and VPP 6 V (6.03 V). The power-up deck uses Gear integration with a 20 ns step limit, and gives 3.2 to 3.6 V in every order.

## Trip that chattered after the latch set

With the meter's restore taken from tripped_b, the restore began as the latch's second gate switched, lifted the meter back above the trip before the latch held, and the trip chattered for 5 to 12 ns. The restore is driven by an inverter on tripped, one stage after the latch has closed, and VGN2 ends once.

## Short low pulses that leave OUT high

A low input pulse of 12 to 30 ns starts a falling and then a rising sequence, but leaves OUT high, so the rising sequence gets no feedthrough from OUT and ends gp6 deeper. With the wider M6 and two C1 units gp6 ended 0.105 V deeper than after a full edge at the fast corner and VPP 6 V. C1 is three 27 um units, about 4.6 pF, and the excess is 0.075 V.

## Long OUT-high hold towards more stress

The 50 ms OUT-high hold ended with 0.6 V more gate drive at the fast corner, and more at tt and slow too. The new leg units are wider and leak about four times the first cut's, and the 40 um off PMOS keeper could not follow them: between the sf and fs corners the NMOS and PMOS leakage move apart by a factor of 100. The keeper is a PMOS mirror that returns three times the leakage of ten disabled leg units to gp6, so the pull-up follows the legs at every corner.

With the mirror in place the net leakage on gp6 is a pull-up at every corner and crossing in `make long-hold` (doc/long_hold.md). At ff and 70 C it is strong enough that the drop reaches 250 mV after about 34 ms of OUT-high hold at fast_hot_low, which the datasheet states as the longest OUT-high time there.

## Supply charge split by the integrator's ringing

The first charge per edge from trimmed_part gave -0.58 pC of VDD charge on the rising edge at tt and VPP 6 V and 0.82 pC at VPP 9 V, while the two edges always added up to 0.85 pC. ngspice's trapezoidal rule leaves the current of a supply source ringing by up to 60 uA from one computed point to the next about its true value. The ringing cancels within each computed step, but a window that ends inside a step keeps half of one. The charge windows, and the cycle over which the charge overhead is taken, now end on the computed point nearest to their times. This moved the overhead at tt and VPP 6 V by 0.03 percentage points.

## Miller feedback in the model

The first model took M6's gate drive from the legs' charge and the previous step's OUT, then OUT from that drive. The Miller term through M6's gate-drain capacitance then had a loop gain above one, and OUT rang between 0.2 and 3 V on alternate steps of the rising edge. The model now solves the pin and the gate drive together at each step.

## Knee of M6 in the model

Where the triode limit and the saturation limit of M6 met, the argument of a square root came out a rounding error below zero, and the pin voltage of that step was 8 V instead of 0.4 V. The argument is clamped at zero.

## Legs counted before they started

The model added the legs' charge for the whole step that ended at the legs' start, up to 2 ns of it, so the gp6 ramp began early and the rising delay read 2 ns short in the known-answer test. Only the part of a step after the legs' start counts.

## OUT crossings between the model's steps

The benches first took OUT's crossings of VPP/2 between two changes of OUT's value. OUT rests at VPP while GN3 starts to rise, so the interpolation spanned several steps and the falling delay read 1.3 ns short. The benches now sample OUT at every step of the model.

## Charge of an edge's tail

The model first integrated M6's current at the start of each step. On the 20 ns steps of an edge's tail against the load's 40 ns time constant that overcounts by a quarter, and the charge per cycle read 49 pC beyond Cload*VPP against 21 pC on transistors. With M3 off, the charge through M6 is now what the load capacitor and the sink took over the step.

## Leakage into gp6 after an edge

With gp6 forced at 3.4 V below VPP, the net leakage into it fell from 45 pA at 0.3 ms after the edge to 2.5 pA at 10 ms at tt, as the leg nodes settle, so a leakage read early in a hold overstates the droop tenfold. model_check averages it over 0.2 to 10 ms after the edge, the window over which it compares the droop with the whole part's.

## Static current after a long hold in the model

The first energy record gave 405 nW at 1 Hz at the fast corner against 257 nW at 3 Hz. The model chose its static current from M6's gate drive, and a hold of half a second at the fast corner's droop takes the drive to zero, so the OUT-high half of each cycle was charged at the 54 nA of the OUT-low state. The model now takes the static current from the input's state, and the fast corner gives 254 nW at 1 Hz.

## Stacked kick capacitor shorted to its middle plate

The kit's cap_mim_m3_1 generator always brings its bottom plate up to a metal4 strip 1.16 um beyond the capacitor. Under the stacked cap_mim_m3_2, whose bottom plate is metal4 too, that strip shorted KICK to the middle plate. The layout script erases the strip and its vias in the lower unit's cell and takes KICK from the unit's metal3.

## Thick-oxide marker at the tap rings

Magic reported five problems at the left side of both unit rows, the right end of the lower row and both ends of the hold row. The kit's p+ ring tap is 0.29 um wide, narrower than the 0.84 um minimum of the thick-oxide marker, and Magic widens the marker inside the ring's own cell but not where the devices' marker merges with it. The p+ rings are now 0.49 um wide on the same centre line, and the script stops with an error if any feedback entry remains after the GDS is written.

## Write of an unnamed cell

The layout script saved every cell with `writeall force`, which also tried to save Magic's empty start-up cell and failed. The script now writes only the drawn cells.

## A grant latch forced set moved gp6 with IN low

tb_latch_start holds the ready and grant latches and VGN2 set in the operating point, with the supplies up and IN low. The first channel sequencer reset its grant latch from PON, but the line gates took the latch's node through a plain buffer, so with the latch held set the lines drove the legs, gp6 sat 9.06 V below VPP and OUT rose to 8.25 V against M3 at tt and VPP 9 V. PON now gates the grant's buffer too, and gp6 stays within 3 mV of VPP.

## Meter restore started by the trip latch

A third restore, gated by the trip latch's own output, was tried to shorten the meter's reset. It pulled METER back above the trip as soon as the latch began to set, the latch let go, the replica took METER down again, and the generator oscillated with a period of about 2.2 ns while VGN2 stayed high. In model_check's fitting deck at tt, VPP 9 V and code 0, gp6 kept falling to about 2 V, 7 V below VPP, where its step should end about 3.3 V below VPP. The restore is now gated by VGN2 alone, which falls only after the trip latch has set, and the trip latch's reset waits for the restore detector.

## A planted sequencing fault that outran CI

The planted fault grant_keeps_ready was first caught by tb_gp6_step's gate_stress_short row. Under it the generator restarts about every 14 ns for as long as IN is high, and tb_gp6_step holds IN high for 10 us, so ngspice followed hundreds of VGN2 pulses and a run took 10 to 25 minutes. The fault check then ran past signoff's 60-minute limit and failed CI. tb_grant now holds one edge high for 500 ns and counts the VGN2 pulses that serve it, and the fault check needs one such run at each corner.
