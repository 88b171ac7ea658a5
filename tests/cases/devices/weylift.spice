.subckt weylift IN TRIM0 TRIM1 TRIM2 OUT VDD VDDL VPP VSS

* blocks
xinput IN inh inhb VDD VDDL VSS weylift_translator
xlevelup vgn1 gp6 VPP VDDL VSS weylift_levelup
xoutpair gp6 gn3 OUT VPP VSS weylift_outpair

cwire_gp6 gp6 VSS 20f
.ends
