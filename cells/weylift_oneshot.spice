.subckt weylift_oneshot PON VGN1 VGN2 HOLD VDDL VSS

* input inverter
xpon_p pon_b PON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpon_n pon_b PON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* edge gates
* Cross-coupled NANDs make rise_gate and fall_gate overlap high at every PON edge, so VGN1 has no gap when PON falls during the rising-edge pulse.
xrise_gate_pa rise_gate pon_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_gate_pb rise_gate fall_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_gate_na rise_gate pon_b rise_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_gate_nb rise_gate_mid fall_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_gate_pa fall_gate PON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_gate_pb fall_gate rise_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_gate_na fall_gate PON fall_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_gate_nb fall_gate_mid rise_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rising edge timer
* wide reset restores the ramp within a 1 ns opposite level
xrise_reset rise_ramp rise_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrise_switch rise_ramp rise_gate rise_starve VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long channel starves the fall to set tau1
xrise_starve rise_starve VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_cap VSS rise_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate, ramp to its inverter
crise_wire rise_ramp VSS 2f
xrise_done_p rise_done rise_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_done_n rise_done rise_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_live_p rise_live rise_done VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_live_n rise_live rise_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrise_pulse_pa rise_pulse_b rise_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_pulse_pb rise_pulse_b rise_live VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_pulse_na rise_pulse_b rise_gate rise_pulse_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrise_pulse_nb rise_pulse_mid rise_live VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* falling edge timer
xfall_reset fall_ramp fall_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfall_switch fall_ramp fall_gate fall_starve VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same starving as the rising edge
xfall_starve fall_starve VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_cap VSS fall_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate, ramp to its inverter
cfall_wire fall_ramp VSS 2f
xfall_done_p fall_done fall_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_done_n fall_done fall_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_live_p fall_live fall_done VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_live_n fall_live fall_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The falling-edge pulse also waits for vgn2_b, so VGN1 cannot rise before a VGN2 that PON cut short has gone low.
xfall_pulse_pa fall_pulse_b fall_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_pb fall_pulse_b fall_live VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_pc fall_pulse_b vgn2_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_na fall_pulse_b fall_gate fall_pulse_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfall_pulse_nb fall_pulse_mid fall_live fall_pulse_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfall_pulse_nc fall_pulse_low vgn2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vgn1 driver, one switch gate and 20 fF
xvgn1_pa VGN1 rise_pulse_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn1_pb VGN1 fall_pulse_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn1_na VGN1 rise_pulse_b vgn1_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn1_nb vgn1_mid fall_pulse_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire estimate, output pin
cvgn1_wire VGN1 VSS 3f

* vgn2 start delay
* starved like the tau1 timers so that the gap after VGN1 stays between 1 and 2 ns
xstart_reset start_ramp rise_done VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_switch start_ramp rise_done start_starve VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_starve start_starve VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_cap VSS start_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_edge_p start_edge start_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_edge_n start_edge start_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_b_p start_b start_edge VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_b_n start_b start_edge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start drives the meter reset and the vgn2 gate
xstart_p start start_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstart_n start start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* charge meter
* The meter is discharged through a copy of one leg unit, so VGN2 ends once a fixed charge has passed a unit, whatever VDDL and temperature do to the unit current.
xmeter_reset meter start VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy takes back the charge that the reset injects as it turns off, which would lift the meter above VDDL
xmeter_dummy meter start_b meter VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmeter_switch meter VGN2 meter_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the legs' device and gate drive, so the meter current tracks the leg current
xmeter_limit meter_tail VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sets tau2 near 14 ns, the time for the trimmed charge at about 70 uA a unit
xmeter_cap VSS meter VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* wire estimate, meter to detector
cmeter_wire meter VSS 2f
* ratio puts the trip about 2 V below VDDL
xtrip_p trip meter VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_n trip meter VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch pulls the meter to VSS once tripped, so VGN2 cannot fire again before PON falls
xlatch_n meter trip latch_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_enable latch_mid start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_b_p trip_b trip VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_b_n trip_b trip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vgn2 gate and driver
* PON enters the NAND directly, so a falling PON ends VGN2 in two stages
xvgn2_b_pa vgn2_b PON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvgn2_b_pb vgn2_b start VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvgn2_b_pc vgn2_b trip_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvgn2_b_na vgn2_b PON vgn2_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn2_b_nb vgn2_mid1 start vgn2_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn2_b_nc vgn2_mid2 trip_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 18 switch gates and 50 fF with edges under 0.5 ns
xvgn2_p VGN2 vgn2_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvgn2_n VGN2 vgn2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire estimate, output pin
cvgn2_wire VGN2 VSS 5f

* hold buffer
xhold_in_p hold_in pon_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_in_n hold_in pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p HOLD hold_in VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_n HOLD hold_in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends weylift_oneshot
