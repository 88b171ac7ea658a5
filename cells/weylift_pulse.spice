.subckt weylift_pulse READY0 READY1 READY2 READY3 VGN2 METER LINE_METER VDD VDDL VSS

* vgn2 latch
* VGN2 is the latch node. run_b falls while a channel is ready and the trip latch has been cleared, which waits for the meter's restore, and tripped ends VGN2, the reset dominant. Once VGN2 runs it no longer needs a ready channel, since every grant clears its READY at once.
xrun_b_pa run_b_p1 READY0 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_b_pb run_b_p2 READY1 run_b_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_b_pc run_b_p3 READY2 run_b_p2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_b_pd run_b_p4 READY3 run_b_p3 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_b_pe run_b_p4 tripped_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_b_pf run_b VGN2 run_b_p4 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun_b_na run_b_n1 READY0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_nb run_b_n1 READY1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_nc run_b_n1 READY2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_nd run_b_n1 READY3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_ne run_b tripped_b run_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrun_b_nf run_b VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives four channels' close delays, the restores and the route
xvgn2_pa vgn2_p1 run_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvgn2_pb VGN2 tripped vgn2_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xvgn2_na VGN2 run_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvgn2_nb VGN2 tripped VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
cvgn2_wire VGN2 VSS 5f

* meter close delay
* a copy of a channel's close delay with its loads, so that the meter line starts and stops with the legs' lines
xclose1_p close1 VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose1_n close1 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose2_p close2 close1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclose2_n close2 close1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_b_p close_b close2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_b_n close_b close2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load of a channel's grant gate on close_b
xclose_b_load_p VDDL close_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclose_b_load_n VSS close_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlate_b_pa late_b close2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_b_pb late_b VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_b_na late_b close2 late_b_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_b_nb late_b_mid VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn2_late_p vgn2_late late_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvgn2_late_n vgn2_late late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load of a channel's other three line gates, drive_b and quiet on vgn2_late
xvgn2_late_load_p VDDL vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
xvgn2_late_load_n VSS vgn2_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=0.5 ad=10.15 as=10.15 pd=70.58 ps=70.58

* meter line
* the one-unit line driver of a channel with its grant and trim bit tied high
xmeter_gate_pa meter_gate vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_gate_pb meter_gate VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_gate_pc meter_gate VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_gate_na meter_gate vgn2_late meter_gate_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeter_gate_nb meter_gate_n1 VDDL meter_gate_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeter_gate_nc meter_gate_n2 VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeter_enable_p meter_enable meter_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_enable_n meter_enable meter_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_line_up VDD meter_enable LINE_METER VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeter_line_down LINE_METER meter_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_line_hold LINE_METER VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* charge meter
* a leg unit whose line has the same edges as the legs' lines discharges the meter capacitor, so the charge that each unit removes is the capacitor's swing from VDDL to the trip, whatever its current
xcascode_meter METER VDDL leg_meter VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_meter leg_meter LINE_METER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The bottom plate is on VDDL, so the restore to VDDL empties the capacitor and it holds at most VDDL less the trip, 3.8 V at VDDL 5.5 V, inside the kit's 5.0 V MIM rating. A restore below 5 V from a follower a threshold below VDDL would not do: its subthreshold tail lifts the restored level by about 0.6 V between 2 ns and 10 ms after a trip, so the charge per unit would depend on the time since the last VGN2.
* top plate on METER, so the bottom plate's substrate capacitance sits on VDDL
xmeter_cap METER VDDL sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
cmeter_wire METER VSS 5f

* meter restore
* Two restores in parallel bring METER from the trip to within a few millivolts of VDDL before a waiting channel's VGN2 can start. The first follows VGN2 itself, so the restore begins as soon as VGN2 falls. The second turns off two gate delays after VGN2 rises, so it takes up the charge that the first injects as it turns off, and its own is taken back by a half-size dummy driven the other way one gate delay later.
xmeter_restore METER VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrestore_late_b_p restore_late_b VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestore_late_b_n restore_late_b VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrestore_late_p restore_late restore_late_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrestore_late_n restore_late restore_late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmeter_restore_late METER restore_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrestore_dummy_p restore_dummy restore_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestore_dummy_n restore_dummy restore_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_dummy METER restore_dummy METER VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trip
* The trip sits near 1.7 V with a strong nmos, so the meter swing is VDDL less an nmos-led threshold. It grows as that threshold falls when hot, which raises the gate drive, and it scales with VDDL. The restore level is VDDL itself and adds no temperature term.
xtrip_p trip METER VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_n trip METER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restore detector
* The pmos outweighs the nmos, so restoring falls once METER is within about 1.5 V of VDDL, and the restores finish the rest while the trip latch and VGN2 take their gate delays.
xrestoring_p restoring METER VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestoring_n restoring METER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trip latch
* Set by the trip while the meter is below the detector's threshold, and reset as soon as it is above, the reset dominant. It is therefore held in reset whenever no VGN2 runs, and a waiting channel's VGN2 starts as soon as the meter is back.
xtripped_b_pa tripped_b restoring VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtripped_b_pb tripped_b_p1 trip VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtripped_b_pc tripped_b tripped tripped_b_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide, so the slow rise of trip turns the latch early
xtripped_b_na tripped_b restoring tripped_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtripped_b_nb tripped_b_n1 trip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtripped_b_nc tripped_b_n1 tripped VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtripped_p tripped tripped_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtripped_n tripped tripped_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends weylift_pulse
