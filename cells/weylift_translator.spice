.subckt weylift_translator A Y YB VDD VDDL VSS

* input inverter
xinput_n ab A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nmos width, since a thick-oxide pmos has little drive at 1.62 V
xinput_p ab A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-downs
* 3 um with 1.62 V of gate drive still overpowers the pair at ss, 70 C, VDDL 5.5 V
xpull_a qb A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpull_ab q ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pair
* long channel keeps the pull-up on q four times weaker than the one on qb
xcross_q q qb VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the stronger side, so qb rises first when VDDL ramps without VDD and Y rests low
xcross_qb qb q VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
xy_n Y qb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xy_p Y qb VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* YB is buffered from Y rather than from q. Without VDD nothing pulls q to ground, so it
* can rest near 2 V after the ramp and would leave an inverter on q half on.
xyb_n YB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xyb_p YB Y VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwire_ab ab VSS 1f $ inverter to pull-down gate
cwire_q q VSS 1f $ cross-coupled node
cwire_qb qb VSS 1f $ cross-coupled node
cwire_y Y VSS 2f $ output to the block edge
cwire_yb YB VSS 2f $ output to the block edge
.ends
