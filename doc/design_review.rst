Design review
=============

The plan was reviewed twice before and during the first transistor cut, then the first cut itself was reviewed, and then the plan as changed for it. The plan review's and the later reviews' findings are answered by their number and title there, the second review's cases in short. Each row names the bench, row, test or make target that covers each finding with its result. The binding figures are those of the README's results table. Figures quoted here name their run, and say whether they come from the schematic or the extracted core.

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
     - M6 is two 30 um fingers at L 0.6 um, whose length bin leaks a third of the 0.5 um bin's. tb_m6_leakage gives 54.4 nA at the fast corner and VPP 9 V, inside its 65 nA share (m6_leakage_budget row). tb_static takes each block's share from a VPP source of its own: with IN low the output pair draws 54.3 nA and the level-up stage 1.4 nA at the fast corner and VPP 9 V (extracted core, `signoff run signoff/weylift.toml`).
   * - 2
     - No rail-gated device makes a 30 nA hold leg, and leg leakage pulls gp6 down
     - tb_static, tb_glitch (gp6 2 us after each pulse), make long-hold
     - serious
     - A switched hold leg of off switches, and fifteen disabled leg units on gp4 whose leakage follows the legs' own, which M5 returns sixteen times over. The IN-low gate drive of the 50 ms hold is in doc/long_hold.md for every corner and crossing.
   * - 3
     - The charge budget left out M5 fighting the legs
     - trimmed_part (overhead_pct)
     - serious
     - M5 did conduct with the legs: the first cut left gp4 1.85 to 2.74 V below VPP when VGN2 started (finding 14). The end of the rising VGN1 now kicks gp4 to VPP through a capacitor, and trimmed_part prints the charge through M5 during VGN2 (m5_charge_pc), at most 0.002 pC at tt, slow and fast with mismatch (extracted core, `signoff run signoff/weylift.toml`). The charge is the third axis of `make safe-region` (doc/safe_region.md).
   * - 4
     - A long OUT-high hold could end in overstress
     - trimmed_part (stress_v over the 200 us hold), make long-hold
     - serious
     - A PMOS mirror returns three times the leakage of ten disabled leg units to gp6, so the net leakage in the OUT-high state is a pull-up at every corner and crossing (doc/long_hold.md, with the longest OUT-high time).
   * - 5
     - Short input pulses could start a sequence inside another
     - tb_glitch
     - serious
     - Separate rising and falling VGN1 timers, VGN2 ends with PON, PON held off while VGN1 is high. The glitch_stress, glitch_high_settles_off and glitch_low_not_deeper rows are met at tt, slow and fast (extracted core, `signoff run signoff/weylift.toml`).
   * - 6
     - Power-up can fire a sequence
     - tb_powerup
     - serious
     - Translators skewed so that Y rests low without VDD. With IN low, M6 never conducts in any of the six orders (powerup_m6_off and powerup_out_glitch rows, `signoff run signoff/weylift.toml`).
   * - 7
     - The production sweep overstresses strong parts
     - trimmed_part (sweep_stress_v), tests/test_tester.py
     - serious
     - The tester steps codes upward and stops at the first pass, and sweep_stress_v covers those codes only.
   * - 8
     - Mismatch checked only at tt misses the corner shift
     - drop_trimmed_mismatch, gate_stress_mismatch and table_stress_mismatch rows
     - serious
     - Ten fixed seeds at each corner. The tester phase runs each code from power-up in the same ngspice session as the measurement, through alterparam and reset, which keep the sample.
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
     - About 0.175 V a unit at 27 C and nominal supplies (trimmed_part's trim table), chosen so that the whole eight-code table stays under the gate rating (finding 15).
   * - 12
     - M4 and M5 gate stress
     - trimmed_part (device maxima), m5_gate_source row
     - minor
     - M1's restore cascode bounds the M4 and M5 gate-source voltage: at most 3.67 V at the sign-off corners (m5_gate_source row, `signoff run signoff/weylift.toml`) and 4.16 V at the slow_cold_high crossing (trimmed_part in `signoff run signoff/weylift_crossings.toml`), both on the extracted core.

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
     - trimmed_part exits with an error and prints no drop or stress figure when no code gives 150 mV or less, so every row of that sample fails (tests/test_trimmed_part.py, test_bench_fails_for_a_reject).
   * - 2
     - The gp6 window was set for a 4.0 to 4.3 V target that a slow M6 could not meet.
     - serious
     - No fixed window is used. The tester emulation picks the code that gives 150 mV at 27 C, so the gate drive follows from the trim, and the trimmed part holds the drop at every corner, sample and crossing (drop_trimmed, drop_trimmed_mismatch and drop_trimmed_crossings rows, `signoff run` of signoff/weylift.toml and signoff/weylift_crossings.toml, extracted core).
   * - 3
     - PON could rise before the one-shot's delays reset, so a short low pulse discharges gp6 twice.
     - serious
     - Each PON edge has its own timer, reset by the opposite level, and PON cannot rise while VGN1 is high. tb_glitch's glitch_stress, glitch_high_settles_off and glitch_low_not_deeper rows limit the stress and the settled gp6.
   * - 4
     - A tester that follows the full eight-code sweep takes good parts above the 5.5 V gate rating.
     - serious
     - The tester stops at the first passing code, and the sweep_stress row limits the stress over the codes stepped through. The whole table is a row too (finding 15).

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 12 36

   * - No.
     - Finding
     - Covered by
     - Severity
     - Fix and result
   * - 13
     - The charge meter does not track the legs
     - tb_gp6_step and make gp6-step (doc/gp6_step.md), the crossing configuration's drop and stress rows
     - serious
     - The meter is a replica leg unit in the level-up stage beside the legs, on its own line with the same edges, discharging a MIM capacitor from VDDL to an nmos-led trip. Every limiter's gate is a pulsed line at VDD, so legs and replica stay saturated down to gp6 of about 1.2 V. The drop and stress rows are met at every crossing, with 194.2 mV (slow_hot) and 3.87 V (slow_cold_high) at worst on the extracted core (`signoff run signoff/weylift_crossings.toml`). The movement of the gp6 step over supply and temperature is larger than the 0.3 V aimed at, mostly through VDDL (doc/gp6_step.md).
   * - 14
     - M5 still conducts when VGN2 starts, and the falling edge rests on its decaying gate
     - bbm_fall and bbm_rise rows, m5_charge_pc
     - serious
     - The kick lifts gp4 at the end of the rising VGN1, the gap to VGN2 is 3.3 ns at its shortest corner (tb_oneshot), and the falling VGN1 lasts until gp6 is within 0.1 V of VPP. bbm_fall is at least 3.83 ns and bbm_rise at least 17.2 ns at the sign-off corners on the extracted core.
   * - 15
     - The full eight-code trim sweep exceeds the gate rating on fast parts
     - table_stress and table_stress_mismatch rows
     - serious
     - Code 0 sits at about 2.8 V and each code adds about 0.175 V. The whole table stays at or below 4.23 V with mismatch at every corner on the extracted core, and every corner and sample finds a passing code.
   * - 16
     - The vgs_off window starts late
     - vgs_off row
     - serious
     - trimmed_part opens the window where GN3 crosses 0.5 V rising. The output PMOS gate drive while OUT is low is at most 0.025 V at the sign-off corners and 0.056 V at the crossings, on the extracted core.
   * - 17
     - Glitch and long-hold benches run at a code no part gets
     - tb_glitch, tb_long_hold
     - serious
     - Both run the shared tester phase first and print the code they used.
   * - 18
     - The one-shot's block bench loads VGN2 with a leg unit that no longer exists
     - tb_oneshot, make sim
     - serious
     - tb_oneshot drives the level-up stage and the output pair, and every block bench runs through `make sim BENCH=NAME`.
   * - 19
     - Device ratings checked on six devices
     - device_gate_rating, device_drain_rating and gate_rating_short rows
     - serious
     - trimmed_part reads every transistor of the level-up stage and the output pair from the cell files and probes its nets. GN3, VGN1 and HOLD pull up from a follower a threshold below VDDL, which leaves room for the charge their edges inject. The largest gate-source voltage is 5.44 V, a cascode's gate on VDDL at the fast corner.
   * - 20
     - tb_static probes device paths that extraction removes
     - tb_static
     - serious
     - Shares are branch currents of a VPP source for each block.
   * - 21
     - The main figures' measurement has no test
     - tests/test_trimmed_part.py
     - serious
     - Tests on synthetic waveforms with known overhead, delays, drop, stress and gate drive, in both orders where a worst is picked.
   * - 22
     - A power-up with IN high leaves OUT undefined
     - tb_powerup, datasheet
     - serious
     - No fix in this circuit. tb_powerup prints the OUT state after each order, and the datasheet asks for IN low until the supplies are valid and the code is loaded.

Review of the plan's changes after the first cut
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 12 36

   * - No.
     - Finding
     - Covered by
     - Severity
     - Fix and result
   * - 23
     - Leg nodes that refill from gp6, or are precharged, move gp6 with VPP
     - tb_gp6_step over VPP
     - serious
     - No precharge. The line that drives each limiter falls with VGN2, so no leg node refills from gp6 after the pulse. gp6 still moves by up to 0.32 V from VPP 6 to 9 V at tt (`make gp6-step`, schematic), through impact ionisation in the leg cascodes above about 6 V of drain-source voltage (design notes). The matched hold reference grew with the units to fifteen.
   * - 24
     - A replica meter still leaves VPP and temperature terms
     - tb_gp6_step over 0 to 70 C and VDDL 4.5 to 5.5 V
     - serious
     - Limiters on a VDD line, 3 um by 2 um under a 3 um by 1 um cascode. The trip sits near 1.7 V and leans on the nmos, so the meter swing is VDDL less an nmos-led threshold: its temperature coefficient is slightly positive, raising the gate drive when hot, and it scales with VDDL. No trip built from thresholds alone both ignores VDDL and raises the drive when hot, since every threshold of these devices falls when hot. In `make gp6-step` (schematic, code 3) the gp6 step moves by at most 0.08 V over 0 to 70 C and by up to 0.55 V over VDDL 4.5 to 5.5 V at any of five processes, 0.78 V in all against the 0.3 V aimed at, which stays open in signoff/pending.
   * - 25
     - Nothing can pull gp4 up at the end of the rising VGN1
     - m5_charge_pc, bbm_rise row
     - serious
     - An 11 um MIM kick capacitor, about 260 fF, on gp4 from KICK, which falls at the start of either VGN1 pulse and rises fast at the end of the rising one. gp4 carries about 220 fF, more than the 75 fF estimated, so the capacitor is larger than 150 fF. M5 passes at most 0.002 pC during VGN2 on the extracted core (trimmed_part's m5_charge_pc).

Review of the four-channel plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 12 36

   * - No.
     - Finding
     - Covered by
     - Severity
     - Fix and result
   * - 26
     - A channel that misses the window waits past 60 ns at slow_hot
     - quad_part's tpd_rise4 row at tt, slow, fast and slow_hot, `make offsets`
     - serious
     - Each channel fires its own VGN1, kick and gap at once and then sets READY, so only VGN2 waits. The grant latch closes three gate delays after VGN2 rises, and a READY that comes later waits for the next VGN2, which starts once the meter has been restored. The offset sweep (`make offsets`, schematic, doc/wait.md) gives the second channel's worst rising delay as 34.9 ns at tt, 45.6 ns at slow, 30.3 ns at fast and 55.1 ns at slow_hot, each at an offset of 1 ns, when its READY has just missed the grant. At slow_hot that leaves 4.9 ns of the specification's 60 ns against the 5 ns aimed at, which stays open in signoff/pending. quad_part's edge just outside a grant gives tpd_rise4 54.57 ns at slow_hot and VPP 9 V (CI run, core extracted). The wait is the rest of the first VGN2, 20.5 ns wide at slow_hot, and the meter's reset, 1.37 ns from the end of one VGN2 to the start of the next (tb_pulse in the crossings record, schematic). VGN2 lasts while the meter replica discharges its capacitor to the trip, so a narrower VGN2 needs a smaller meter capacitor and more units in every leg, a redraw of the level-up stage.
   * - 27
     - A served request is never cleared
     - tb_channel, quad_part's disturb rows, the static4 rows, tb_grant's grant_once row and the planted fault grant_keeps_ready
     - serious
     - A grant clears READY, and only a new rising PON sets it again. In tb_channel at tt (schematic) READY falls 0.63 ns after VGN2 rises and stays below 0.05 V until PON falls, and the crossings record finds READY cleared by the grant and not set again, below half VDDL, at all eight crossings. quad_part, which holds one channel high across two VGN2 of the others, moves a holding channel's gp6 by at most 8.3 mV and its OUT by at most 6.2 mV (disturb rows, CI run, core extracted). tb_grant holds one rising edge high for 500 ns and counts the VGN2 pulses that serve it, and the project row grant_once asks for exactly one at every corner of weylift. The planted fault grant_keeps_ready ties the READY latch's grant inputs off, so the generator grants the same edge again and again. Under it tb_grant counts 37 pulses at tt, 26 at slow and 46 at fast (`signoff sim` on a patched copy, schematic), and grant_once fails.
   * - 28
     - A latch that powers up set can start a VGN2 with IN low
     - latch_start rows of tb_latch_start and quad_latch_start
     - serious
     - The ready and grant latches are reset while their channel's PON is low, the reset dominant, and PON also gates the grant's buffer to the lines. The trip latch is reset whenever the meter is restored, so it is held in reset while no VGN2 runs, and VGN2 cannot start without a READY. With every ready and grant latch, VGN2 and the trip latch forced set at the start, tb_latch_start holds gp6 within 3.1 mV of VPP and OUT below 12 uV at every corner of weylift, and quad_latch_start holds every channel's gp6 within 3.1 mV of VPP and OUT below 15 uV at every corner of weylift4 (latch_start rows, CI run, core extracted).
   * - 29
     - CI time
     - .ci/run, README
     - serious
     - weylift4 runs at tt, slow, fast and slow_hot without mismatch, CI runs only the patterns that carry rows, and the offset sweep is the make target `make offsets`. The CI time of each configuration is in the README. The clean-clone run took 41 minutes against the 35 minutes aimed at, which stays open in signoff/pending.
   * - 30
     - The static row for four channels
     - static4_in_low and static4_in_high rows of quad_static
     - serious
     - The locked limit for four channels is 400 nA, 100 nA each. quad_static gives at most 222.9 nA with all inputs low and 7.65 nA with all high, both at fast and VPP 9 V (static4_in_low and static4_in_high rows, CI run, core extracted).
   * - 31
     - Two MIM capacitors run above the kit's rating
     - mim_voltage row of trimmed_part, mim_voltage4 row of quad_part, tb_pulse's meter_mim_max_v
     - serious
     - The kick capacitor is two units in series, a cap_mim_m3_2 stacked on a cap_mim_m3_1, with a diode on the middle plate for its DC level. The meter capacitor moved into the pulse generator with its bottom plate on VDDL, so the restore to VDDL empties it and it holds at most VDDL less the trip. In runs that start with the supplies ramped from zero, the largest MIM voltage of the part is 3.64 V at fast and VPP 9 V (mim_voltage row, trimmed_part, CI run, core extracted), across C1, and 3.56 V in weylift4 (mim_voltage4 row). After a rest the diode holds the middle plate at VSS, so the kick capacitor's upper unit holds nearly VPP, beyond the kit's 5.0 V rating (failing). The meter capacitor holds at most 3.63 V, at fast_cold (tb_pulse in the crossings record, schematic).

Findings 32 to 37 of the review of the drawn core concern the rings, the output pair's collector ring, the layout script's fixed coordinates and the meter's placement. They belong to the drawing of the remaining blocks and stay open in signoff/pending. The meter and its capacitor have left the level-up stage, which now covers 11,162 um² instead of 13,641 um² (`make layout`).

Findings 38 and 39 of the review of the layout plan belong to the drawing of the remaining blocks, and findings 40 and 41 to the assembled tops. They stay open in signoff/pending under drawn_blocks and assembled_tops.

Findings 42 to 47 of the review of power-up with slow supply ramps need a supply detector that holds every channel in its falling state, and the bench tb_powerup_ramp. Neither is built, so they stay open in signoff/pending under powerup_hold. Until then the datasheet's Power-up section requires IN low during power-up and states that a supply drop starts a new power-up, with OUT low after a VPP drop with IN held high, which is the statement that finding 46 asks for.
