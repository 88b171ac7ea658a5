.subckt weylift_outpair GP6 GN3 OUT VPP VSS

* output PMOS M6
* 40 um gives 150 mV at 1 mA with about 4 V of gate drive, and its drain leakage takes 65 nA of the 100 nA
xm6a OUT GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6b OUT GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output NMOS M3
* 1 um length cuts the off current at VPP tenfold, and the 2 kOhm load hides its resistance
xm3 OUT GN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimate
cwire_out OUT VSS 20f
.ends
