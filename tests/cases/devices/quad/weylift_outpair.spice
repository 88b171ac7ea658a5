.subckt weylift_outpair GP6 GN3 OUT VPP VSS
xm6a OUT GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; first finger
xm3 OUT GN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
