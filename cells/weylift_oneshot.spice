.subckt weylift_oneshot PON TRIMH0 TRIMH1 TRIMH2 METER VGN1 VGN2 KICK HOLD LINE_BASE LINE_TRIM0 LINE_TRIM1 LINE_TRIM2 LINE_METER VDD VDDL VSS start_length=7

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
* The falling-edge pulse also waits for vgn2_b, so VGN1 cannot rise before a VGN2 that PON cut short has gone low.
xfall_pulse_pa fall_pulse_b fall_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_pb fall_pulse_b fall_live VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_pc fall_pulse_b vgn2_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfall_pulse_na fall_pulse_b fall_gate fall_pulse_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfall_pulse_nb fall_pulse_mid fall_live fall_pulse_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfall_pulse_nc fall_pulse_low vgn2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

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

* vgn2 start delay
* timed from the rising PON edge with the tau1 timer's starving, so the gap after VGN1 tracks tau1 and the safe-region sweep can move it through overlap
xstart_reset start_ramp rise_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart_switch start_ramp rise_gate start_starve VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_starve start_starve VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_cap VSS start_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l={start_length} ad=1.16 as=1.16 pd=8.58 ps=8.58
cstart_wire start_ramp VSS 2f
xstart_edge_p start_edge start_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_edge_n start_edge start_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_b_p start_b start_edge VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_b_n start_b start_edge VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start drives the meter reset and the vgn2 gate
xstart_p start start_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstart_n start start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* charge meter
* METER is the replica leg unit's drain and the meter capacitor in the level-up stage, held at VDDL until VGN2 starts
xmeter_reset METER start VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy takes back the charge that the reset injects as it turns off, which would lift the meter above VDDL
xmeter_dummy METER start_b METER VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cmeter_wire METER VSS 5f
* The trip sits near 1.7 V with a strong nmos, so the meter swing is VDDL less an nmos-led threshold. It grows as that threshold falls when hot, which raises the gate drive, and it scales with VDDL.
xtrip_p trip METER VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrip_n trip METER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trip latch
* Set by the trip and cleared while start is low, so VGN2 cannot fire again before PON falls. The meter is then reset at once, which keeps the trip inverter away from its threshold and the replica's inner node away from VSS.
xtripped_pa tripped_p1 start_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtripped_pb tripped tripped_b tripped_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtripped_na tripped start_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripped_nb tripped tripped_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripped_b_pa tripped_b_p1 trip VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtripped_b_pb tripped_b tripped tripped_b_p1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtripped_b_na tripped_b trip VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripped_b_nb tripped_b tripped VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The reset follows the latch's own output, one stage after it has closed, because a reset taken from tripped_b let the meter back above the trip before the latch held and the trip chattered for 5 to 12 ns.
xrestore_b_p restore_b tripped VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrestore_b_n restore_b tripped VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_restore METER restore_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vgn2 gate and driver
* PON enters the NAND directly, so a falling PON ends VGN2 in two stages
xvgn2_b_pa vgn2_b PON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvgn2_b_pb vgn2_b start VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvgn2_b_pc vgn2_b tripped_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvgn2_b_na vgn2_b PON vgn2_mid1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn2_b_nb vgn2_mid1 start vgn2_mid2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgn2_b_nc vgn2_mid2 tripped_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the line gates below
xvgn2_p VGN2 vgn2_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvgn2_n VGN2 vgn2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvgn2_wire VGN2 VSS 5f

* limiter lines
* Each line is VGN2 and its enable, brought to VDD so that the limiters stay saturated down to gp6 of about 1.2 V. Every stage is scaled with the units on its line, so every line, the meter's too, has the same edges.
* The line is pulled up by an nmos follower from VDD whose gate comes from VDDL, because a VDD inverter fed from VDDL logic drives every line high while VDDL is still absent and the legs then empty gp6 as VDDL ramps. A long nmos on VDD holds an undriven line low.
xbase_gate_pa base_gate VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_gate_pb base_gate VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_gate_na base_gate VGN2 base_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbase_gate_nb base_gate_mid VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbase_enable_p base_enable base_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbase_enable_n base_enable base_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_line_up VDD base_enable LINE_BASE VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbase_line_down LINE_BASE base_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbase_line_hold LINE_BASE VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0_gate_pa trim0_gate VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_gate_pb trim0_gate TRIMH0 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_gate_na trim0_gate VGN2 trim0_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_gate_nb trim0_gate_mid TRIMH0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_enable_p trim0_enable trim0_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_enable_n trim0_enable trim0_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_line_up VDD trim0_enable LINE_TRIM0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtrim0_line_down LINE_TRIM0 trim0_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_line_hold LINE_TRIM0 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1_gate_pa trim1_gate VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_gate_pb trim1_gate TRIMH1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_gate_na trim1_gate VGN2 trim1_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim1_gate_nb trim1_gate_mid TRIMH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim1_enable_p trim1_enable trim1_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim1_enable_n trim1_enable trim1_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_line_up VDD trim1_enable LINE_TRIM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrim1_line_down LINE_TRIM1 trim1_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_line_hold LINE_TRIM1 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim2_gate_pa trim2_gate VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_gate_pb trim2_gate TRIMH2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_gate_na trim2_gate VGN2 trim2_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim2_gate_nb trim2_gate_mid TRIMH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim2_enable_p trim2_enable trim2_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim2_enable_n trim2_enable trim2_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_line_up VDD trim2_enable LINE_TRIM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrim2_line_down LINE_TRIM2 trim2_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_line_hold LINE_TRIM2 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmeter_gate_pa meter_gate VGN2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_gate_pb meter_gate VDDL VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_gate_na meter_gate VGN2 meter_gate_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_gate_nb meter_gate_mid VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_enable_p meter_enable meter_gate VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_enable_n meter_enable meter_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_line_up VDD meter_enable LINE_METER VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmeter_line_down LINE_METER meter_gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmeter_line_hold LINE_METER VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold buffer
xhold_in_p hold_in pon_b VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_in_n hold_in pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p HOLD hold_in headroom VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_n HOLD hold_in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends weylift_oneshot
