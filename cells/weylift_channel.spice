.subckt weylift_channel PON TRIMH0 TRIMH1 TRIMH2 VGN2 READY VGN1 KICK HOLD LINE_BASE LINE_TRIM0 LINE_TRIM1 LINE_TRIM2 VDD VDDL VSS start_length=7

* input inverter
* twice the one-shot's, since pon_b also resets the ready and grant latches
xpon_p pon_b PON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon_n pon_b PON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xfall_starve fall_starve VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* longer than the rising timer, so M5 has brought gp6 within 0.1 V of VPP when the pulse ends
xfall_cap VSS fall_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cfall_wire fall_ramp VSS 2f
xfall_done_p fall_done fall_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_done_n fall_done fall_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfall_live_p fall_live fall_done VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_live_n fall_live fall_done VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The falling-edge pulse also waits for drive_b, so VGN1 cannot rise before this channel's lines, cut short by PON, are off. The shared VGN2 may run on for other channels.
xfall_pulse_pa fall_pulse_b fall_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_pb fall_pulse_b fall_live VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_pc fall_pulse_b drive_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_na fall_pulse_b fall_gate fall_pulse_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfall_pulse_nb fall_pulse_mid fall_live fall_pulse_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfall_pulse_nc fall_pulse_low drive_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* headroom supply for the VGN1 and HOLD drivers
* An output that rests exactly on VDDL is lifted above it by any charge that its own edges inject, which exceeds the 5.5 V gate rating at VDDL 5.5 V. These two drivers pull up from a follower a threshold below VDDL instead.
xheadroom VDDL VDDL headroom VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vgn1 driver, M1's gate and 20 fF
xvgn1_pa VGN1 rise_pulse_b headroom VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn1_pb VGN1 fall_pulse_b headroom VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn1_na VGN1 rise_pulse_b vgn1_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn1_nb vgn1_mid fall_pulse_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvgn1_wire VGN1 VSS 3f

* kick driver
* KICK falls at the start of either VGN1 pulse, which throws gp4 down and helps M1. It rises fast only where PON is high, at the end of the rising pulse, to lift gp4 to VPP before the legs start. After the falling pulse it rises over about 200 ns through the long pmos, so M5's tail finishes the last 0.1 V of gp6 and absorbs the falling-edge dip.
xkick_b_pa kick_b rise_pulse_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_b_pb kick_b fall_pulse_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_b_na kick_b rise_pulse_b kick_b_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_b_nb kick_b_mid fall_pulse_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_n KICK kick_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_fast_enable kick_fast pon_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkick_fast KICK kick_b kick_fast VDDL sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkick_slow KICK kick_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ckick_wire KICK VSS 3f

* gap timer
* timed from the rising PON edge with the tau1 timer's starving, so the gap after VGN1 tracks tau1 and the safe-region sweep can move it through overlap
xstart_reset start_ramp rise_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_switch start_ramp rise_gate start_starve VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_starve start_starve VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_cap VSS start_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l={start_length} ad=1.16 as=1.16 pd=8.58 ps=8.58
cstart_wire start_ramp VSS 2f
xstart_edge_p start_edge start_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_edge_n start_edge start_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready set pulse
* start_edge rises at the end of the gap and stays high while PON does, so only its first three gate delays set READY, and a READY cleared by its grant is not set again before the next rising PON
xstart_b_p start_b start_edge VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_b_n start_b start_edge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xstart_p start start_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_n start start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long channel stretches the set pulse to about five gate delays, well beyond the ready latch's own
xstart_late_p start_late_b start VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_late_n start_late_b start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ready latch
* READY is the latch node itself, so a bench can force it. Either reset, PON low or the buffered grant, pulls it low whatever the set pulse does.
xready_b_pa ready_b_p1 start_edge VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_b_pb ready_b_p1 start_late_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_b_pc ready_b READY ready_b_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_b_na ready_b start_edge ready_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_b_nb ready_b_n1 start_late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_b_nc ready_b READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three pmos in series drive the route to the pulse generator
* The latch's own feedback sits next to READY, so that the charge left in the stack's inner nodes cannot reach READY when the grant lets go.
xready_pa ready_p1 granted VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xready_pb ready_p2 pon_b ready_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xready_pc READY ready_b ready_p2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xready_na READY ready_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_nb READY pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_nc READY granted VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* close delay
* The grant window runs from VGN2 rising to close_b falling, three gate delays later, and the lines start from vgn2_late one gate delay after that. VGN2 falling ends vgn2_late in two gate delays, so the lines stop as soon after the trip as the meter's line does.
xclose1_p close1 VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose1_n close1 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclose2_p close2 close1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclose2_n close2 close1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_b_p close_b close2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_b_n close_b close2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlate_b_pa late_b close2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_b_pb late_b VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_b_na late_b close2 late_b_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlate_b_nb late_b_mid VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the four line gates and drive_b
xvgn2_late_p vgn2_late late_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvgn2_late_n vgn2_late late_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* grant latch
* set while VGN2 and READY are high and close_b has not yet fallen, reset while PON is low or while VGN2 and vgn2_late are both low, the reset dominant
* The reset waits for vgn2_late as well, so a granted line ends with vgn2_late exactly as the meter's line does.
xquiet_pa quiet_p1 VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquiet_pb quiet vgn2_late quiet_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xquiet_na quiet VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xquiet_nb quiet vgn2_late VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrant_b_pa grant_b_p1 READY VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrant_b_pb grant_b_p1 VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrant_b_pc grant_b_p1 close_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrant_b_pd grant_b grant grant_b_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrant_b_na grant_b READY grant_b_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgrant_b_nb grant_b_n1 VGN2 grant_b_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgrant_b_nc grant_b_n2 close_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgrant_b_nd grant_b grant VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrant_pa grant_p1 quiet VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgrant_pb grant_p2 pon_b grant_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgrant_pc grant grant_b grant_p2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgrant_na grant grant_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrant_nb grant pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgrant_nc grant quiet VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* line enable
* Taken from the latch's own output, so a grant that the window's end leaves undecided reaches the lines only once it has resolved, late and with less charge, never as a runt with a second VGN2 after it. PON enters it directly, so a falling PON cuts the lines one gate delay after pon_b.
xgrant_n_p grant_n grant VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgrant_n_n grant_n grant VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgranted_pa granted_p1 pon_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgranted_pb granted grant_n granted_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgranted_na granted grant_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgranted_nb granted pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lines on, for the falling-edge pulse
xdrive_b_pa drive_b vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_b_pb drive_b granted VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_b_na drive_b vgn2_late drive_b_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_b_nb drive_b_mid granted VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* limiter lines
* Each line is vgn2_late, the grant and its enable, brought to VDD so that the limiters stay saturated down to gp6 of about 1.2 V. Every stage is scaled with the units on its line, so every line, the meter's in the pulse generator too, has the same edges.
* The line is pulled up by an nmos follower from VDD whose gate comes from VDDL, because a VDD inverter fed from VDDL logic drives every line high while VDDL is still absent and the legs then empty gp6 as VDDL ramps. A long nmos on VDD holds an undriven line low.
* vgn2_late sits next to the output in each gate, since it arrives last
xbase_gate_pa base_gate vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_gate_pb base_gate granted VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_gate_pc base_gate VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_gate_na base_gate vgn2_late base_gate_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbase_gate_nb base_gate_n1 granted base_gate_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbase_gate_nc base_gate_n2 VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbase_enable_p base_enable base_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbase_enable_n base_enable base_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_line_up VDD base_enable LINE_BASE VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbase_line_down LINE_BASE base_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_line_hold LINE_BASE VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_gate_pa trim0_gate vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_gate_pb trim0_gate granted VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_gate_pc trim0_gate TRIMH0 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_gate_na trim0_gate vgn2_late trim0_gate_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim0_gate_nb trim0_gate_n1 granted trim0_gate_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim0_gate_nc trim0_gate_n2 TRIMH0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim0_enable_p trim0_enable trim0_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_enable_n trim0_enable trim0_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_line_up VDD trim0_enable LINE_TRIM0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim0_line_down LINE_TRIM0 trim0_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_line_hold LINE_TRIM0 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_gate_pa trim1_gate vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_gate_pb trim1_gate granted VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_gate_pc trim1_gate TRIMH1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_gate_na trim1_gate vgn2_late trim1_gate_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrim1_gate_nb trim1_gate_n1 granted trim1_gate_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrim1_gate_nc trim1_gate_n2 TRIMH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrim1_enable_p trim1_enable trim1_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim1_enable_n trim1_enable trim1_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_line_up VDD trim1_enable LINE_TRIM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrim1_line_down LINE_TRIM1 trim1_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_line_hold LINE_TRIM1 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim2_gate_pa trim2_gate vgn2_late VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_gate_pb trim2_gate granted VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_gate_pc trim2_gate TRIMH2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_gate_na trim2_gate vgn2_late trim2_gate_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrim2_gate_nb trim2_gate_n1 granted trim2_gate_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrim2_gate_nc trim2_gate_n2 TRIMH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrim2_enable_p trim2_enable trim2_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim2_enable_n trim2_enable trim2_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_line_up VDD trim2_enable LINE_TRIM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrim2_line_down LINE_TRIM2 trim2_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_line_hold LINE_TRIM2 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold buffer
xhold_in_p hold_in pon_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_in_n hold_in pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p HOLD hold_in headroom VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_n HOLD hold_in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends weylift_channel
