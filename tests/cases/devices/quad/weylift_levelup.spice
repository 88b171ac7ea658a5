.subckt weylift_levelup VGN1 GP6 VPP VDDL VSS

* a leg unit, placed twice
.subckt unit top gate bottom
xlimit top gate mid bottom sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch mid gate bottom bottom sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

xm1 restore VGN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_0 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5
+ w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit_0 GP6 VDDL VSS unit
xunit_1 GP6 VDDL VSS unit
xc1a GP6 VPP sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xkick_upper gp4 middle sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
dmiddle VSS middle sky130_fd_pr__diode_pw2nd_11v0 area=0.2025 pj=1.8
cwire_gp4 gp4 VSS 10f $ route to M5
rbleed restore VSS 1e9
.ends
