Design review
=============

The plan was reviewed twice before and during the first transistor cut. The first table answers the plan review's twelve findings, by their number and title there. The second table holds the cases of the second review that held for the plan, in short. Each row names the bench, test or make target that covers it and its result, or says that the part is not built yet. Results name their run in the README's table of results, and all of them are schematic.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 12 36

   * - No.
     - Finding
     - Covered by
     - Severity
     - Fix and result
   * - 1
     - M6 drain leakage dominates the static current
     - tb_static (each device's share, M6 first), tb_m6_leakage
     - serious
     - M6 stays at 40 um. At the fast corner and VPP 9 V it leaks 70.7 nA alone, above its 65 nA budget, while the whole macro draws 72 nA with IN low, inside the 100 nA limit. A 36 um M6 met the share but lost the slow trim.
   * - 2
     - No rail-gated device makes a 30 nA hold leg, and leg leakage pulls gp6 down
     - tb_static, tb_glitch (gp6 2 us after each pulse), make long-hold
     - serious
     - A switched hold leg of off leg switches, and twelve disabled leg units on gp4 whose drain leakage follows the legs' own. In the 50 ms IN-low hold the gate drive stays within 2 mV of zero at every corner and VPP 9 and 10 V.
   * - 3
     - The charge budget left out M5 fighting the legs
     - trimmed_part (overhead_pct)
     - serious
     - VGN2 starts after VGN1 has ended, so M5 and the legs never conduct together by design. The safe-region sweep of C1 and T7 is not built yet.
   * - 4
     - A long OUT-high hold could end in overstress
     - trimmed_part (stress_v over the 200 us hold), make long-hold
     - serious
     - Longer leg switches and a 40 um off PMOS keeper make the net leakage a pull-up at the fast corner and near zero at tt. At the slow corner a pull-down of about 1 pA remains, which is still open.
   * - 5
     - Short input pulses could start a sequence inside another
     - tb_glitch
     - serious
     - Separate rising and falling VGN1 timers, VGN2 ends with PON, PON held off while VGN1 is high.
   * - 6
     - Power-up can fire a sequence
     - tb_powerup
     - serious
     - Translators skewed so that Y rests low without VDD. With IN low, M6 never conducts in any of the six orders.
   * - 7
     - The production sweep overstresses strong parts
     - trimmed_part (sweep_stress_v), tests/test_tester.py
     - serious
     - The tester steps codes upward and stops at the first pass, and sweep_stress_v covers those codes only.
   * - 8
     - Mismatch checked only at tt misses the corner shift
     - drop_trimmed_mismatch and gate_stress_mismatch rows
     - serious
     - Ten fixed seeds at each corner. The sample is trimmed and measured in one ngspice session.
   * - 9
     - Rows measured at a fixed code say nothing about the trimmed part
     - trimmed_part (code)
     - serious
     - Every trimmed_part figure is taken at the code that the tester emulation picked in the same session.
   * - 10
     - CI time
     - .ci/run
     - serious
     - One session a point, no forced time step. CI prints the time of each signoff run.
   * - 11
     - Trim step too fine
     - trimmed_part (trim table)
     - minor
     - About 0.28 V a unit at tt. The units are 1 um wide, not 5 um, as explained in the design notes.
   * - 12
     - M4 and M5 gate stress
     - trimmed_part (device maxima), m5_gate_source row
     - minor
     - M1's limiter bounds the M4 and M5 gate-source voltage.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Severity
     - Fix and cover
   * - 1
     - A part that the trim rejects still passes every row at the kept code 7.
     - serious
     - trimmed_part exits with an error and prints no drop or stress figure when no code gives 150 mV or less, so every row of that sample fails.
   * - 2
     - The gp6 window was set for a 4.0 to 4.3 V target that a slow M6 could not meet.
     - serious
     - Measured instead of estimated. At 27 C a 40 um M6 needs 3.75 V (ff), 3.98 V (tt) and 4.21 V (ss) of gate drive for 150 mV at 1 mA, and 2.5 to 2.8 V for 250 mV at the corners' temperatures, so the target follows from the trim and no fixed window is used.
   * - 3
     - PON could rise before the one-shot's delays reset, so a short low pulse discharges gp6 twice.
     - serious
     - Each PON edge has its own timer, reset by the opposite level, and PON cannot rise while VGN1 is high. tb_glitch has pass limits on stress and on the settled gp6.
   * - 4
     - A tester that follows the full eight-code sweep takes good parts above the 5.5 V gate rating.
     - serious
     - The tester stops at the first passing code, and the sweep_stress row limits the stress over the codes stepped through. The full table stays a simulation check, printed as table_stress_v.
