# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix now in the cells or benches.

## Rising-edge feedthrough with a 1 pF C1

With C1 at 1 pF (two-thirds of the plan's 1.4 pF node), the core bench showed VPP minus Vgp6 reaching 5.3 to 6.1 V at the end of VGN2 and settling 2.3 V lower once OUT had risen. The drift region of the g5v0d10v5 PMOS gives M6 an effective gate-drain capacitance near 0.3 to 0.45 pF in triode, far above the thin-oxide estimate, so the feedthrough term Cgd/(C1+Cgd) was about 0.25. C1 is now two 27 um MIM units (about 3 pF), and the leg current is removed over a longer VGN2 so that OUT rises while the legs still conduct, which keeps the transient peak close to the settled level.

## Long-channel trim units

Units of 5 um by two 20 um limiters in series set about 80 uA, but their channel charge kept flowing out of gp6 for about 30 ns after VGN2 ended, so the removed charge overshot by more than 1 V and depended on the code. The unit is now a 1 um by 8 um limiter over a 1 um by 0.5 um switch, whose transit time is well under 1 ns. Its width is below the plan's 5 um unit width. The limiter's area still puts its current mismatch near 0.2%, well inside one trim step.

## M5 slow release

After VGN1 ended, the M4 diode alone took microseconds to bring gp4 back to VPP, and M5, sixteen times M4, kept pulling gp6 up by about 0.8 V within 10 us. A small PMOS with its gate on gp6 now pulls gp4 to VPP as soon as gp6 falls. It is long enough that M1 still overpowers it at the start of the falling edge.

## Static current from a wrong operating point

In tb_static, the second code's run after `reset` started from an operating point with both output devices on, and read 5.4 mA. Every bench now ramps VDD, VDDL and VPP from zero over 10 us, so no run depends on which solution the operating point finds.

## Translator output floating without VDD

A first translator buffered YB from the cross-coupled node that only the VDD-side pull-down drives. With VDD absent that node sat near 2 V and YB read 4.2 V. YB is now buffered from Y, and the cross-coupled PMOS are skewed 4 to 1 so that Y powers up low.

## Time-step error at the end of VGN2

VGN2 ends when the meter node, discharged as a slow linear ramp, crosses its trip point. With ngspice's default tolerance the steps grew so long on that ramp that the end of VGN2 moved by up to 1.4 ns from one code to the next, and tb_glitch read a gp6 level 0.6 V away from the same circuit at a 0.5 ns step. Every bench that runs the one-shot now sets reltol to 1e-4, which holds VGN2 to within 0.05 ns of the fine-step result.

## Meter reset after a short low pulse

A low input pulse of 2 to 5 ns leaves the dead-time block only a few nanoseconds between sequences. The 0.42 um meter reset could not recharge the meter's MOS capacitor in that time, so the next VGN2 tripped early and gp6 settled up to 0.9 V short of its trimmed level. The reset and its charge-cancelling dummy are now 2 um wide.

## Narrower M6 against its leakage share

M6 at 40 um leaks 70.7 nA at the fast corner, above the plan's 65 nA share. A 36 um M6 leaked 63.6 nA, but the trim then rejected the slow part (no code reached 150 mV, 240.8 mV at code 0 and not enough range above it), and the fast part at code 3 reached 5.13 V of gate stress at VPP 9 V. M6 stays at 40 um, and the share stays open while the whole static row is met.

## Long OUT-high hold pulled gp6 down

The 50 ms OUT-high hold (`make long-hold`) first showed gp6 falling by 1.6 V at the fast corner, which is the overstress case of the plan review. Two causes added up. The leg switches, 0.5 um long, leaked about 100 pA from gp6 at 70 C, and the release PMOS keeps M5 fully off in that state, so nothing pulled back. The switches are now 2 um long, and a 40 um off PMOS from VPP to gp6 supplies a small pull-up. At 0 C the bench still showed a pull-down, which turned out to be ngspice's gmin of 1e-12 S across every junction, about 4 pA for each drain on gp6. The long-hold bench sets gmin to 1e-15, and with it the hold drifts by -0.59 V (fast, M6 weakening), -0.004 V (tt) and +0.013 V (slow) over 50 ms.

## Hold leg too weak at 0 C without gmin

With gmin at 1e-15 S, the IN-low hold at the slow corner let gp6 sag 0.72 V below VPP and drew 274 nA, because the hold reference, biased near 4 V, leaks far less than the disabled trim units whose drains sit at VPP with their gates low. Twelve copies of a disabled leg unit now hang on gp4 with their drains near VPP, so their drain leakage tracks the legs' own, and the slow IN-low hold holds gp6 within 2 mV of VPP.
