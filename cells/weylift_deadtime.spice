.subckt weylift_deadtime INH INHB VGN1 PON GN3 VDDL VSS

* GN3, nor of INH and delayed PON, buffered for M3
xgn3_nor_p1 gn3_nor_stack INH VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3_nor_p2 gn3_nor pon_delayed gn3_nor_stack VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3_nor_n1 gn3_nor INH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3_nor_n2 gn3_nor pon_delayed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3_buffer_n gn3_b gn3_nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3_buffer_p gn3_b gn3_nor VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized for M3's gate and Miller charge
* An output that rests exactly on VDDL is lifted above it by the charge that its own falling edge injects, which exceeds M3's 5.5 V gate rating at VDDL 5.5 V. The driver pulls up from a follower a threshold below VDDL instead.
xheadroom VDDL VDDL headroom VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgn3_driver_n GN3 gn3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgn3_driver_p GN3 gn3_b headroom VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PON, rises with INH high, delayed GN3 low and VGN1 low
* three wide pmos in series still give an edge under 1 ns into 30 fF
xpon_p_inhb pon_stack1 INHB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon_p_delay pon_stack2 gn3_delayed pon_stack1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon_p_vgn1 PON VGN1 pon_stack2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VGN1 only blocks the rise. Once PON is high, pon_b turns on the pmos beside the VGN1 pmos
* and turns off the nmos under the VGN1 nmos, so the one-shot can raise VGN1 without
* pulling PON low.
xpon_p_hold PON pon_b pon_stack2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpon_n_inhb PON INHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon_n_delay PON gn3_delayed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon_n_vgn1 PON VGN1 pon_hold_stack VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon_n_hold pon_hold_stack pon_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch feedback
xpon_inverter_n pon_b PON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon_inverter_p pon_b PON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* GN3 arm delay
* long channel with its gate on VSS starves the rise of the ramp
xgn3_starve gn3_starved VSS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3_switch_p gn3_ramp GN3 gn3_starved VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unstarved reset, so a short pulse leaves no charge on the ramp
xgn3_switch_n gn3_ramp GN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitance that sets the dead time with the starving current
xgn3_ramp_cap VSS gn3_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three inverters restore a fast edge for the PON stack
xgn3_sharpen1_n gn3_sharp1 gn3_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3_sharpen1_p gn3_sharp1 gn3_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3_sharpen2_n gn3_sharp2 gn3_sharp1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3_sharpen2_p gn3_sharp2 gn3_sharp1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3_sharpen3_n gn3_delayed gn3_sharp2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3_sharpen3_p gn3_delayed gn3_sharp2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PON arm delay, as the GN3 arm
xpon_starve pon_starved VSS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon_switch_p pon_ramp PON pon_starved VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpon_switch_n pon_ramp PON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon_ramp_cap VSS pon_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one inverter here, since the GN3 nor and buffer follow
xpon_sharpen_n pon_delayed pon_ramp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon_sharpen_p pon_delayed pon_ramp VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwire_gn3 GN3 VSS 5f $ route to M3
cwire_pon PON VSS 3f $ route to the one-shot
cwire_gn3_ramp gn3_ramp VSS 1f $ ramp node
cwire_pon_ramp pon_ramp VSS 1f $ ramp node
cwire_gn3_delayed gn3_delayed VSS 1f $ delay output to the PON gate
cwire_pon_delayed pon_delayed VSS 1f $ delay output to the GN3 nor
.ends
