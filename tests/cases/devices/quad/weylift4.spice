.subckt weylift4 IN0 IN1 OUT0 OUT1 VDD VDDL VPP VSS

* two channels and the generator
xlevelup0 vgn1_0 gp6_0 VPP VDDL VSS weylift_levelup
xoutpair0 gp6_0 gn3_0 OUT0 VPP VSS weylift_outpair
xlevelup1 vgn1_1 gp6_1 VPP VDDL VSS weylift_levelup
xoutpair1 gp6_1 gn3_1 OUT1 VPP VSS weylift_outpair
xpulse meter VDDL VSS weylift_pulse
.ends
