.subckt weylift_outpair GP6 GN3 OUT VPP VSS

* output PMOS M6
* The 0.6 um length bin has a third of the 0.5 um bin's drain leakage and more drive, so two 30 um fingers leak 54 nA and give 150 mV at 1 mA with 3.1 to 3.4 V of gate drive at 27 C
xm6a OUT GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm6b OUT GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58

* output NMOS M3
* two 8 um fingers sink the 2.25 mA that takes OUT through VPP/2 against the charged load with GN3 at 3.2 V (ss, 0 C), and the 1 um length cuts the off current at VPP tenfold
xm3a OUT GN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b OUT GN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
