.subckt weylift_pulse METER VDDL VSS
xmeter_restore METER VDDL restore VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeter_cap METER VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
