.subckt weylift IN TRIM0 TRIM1 TRIM2 OUT VDD VDDL VPP VSS

* input and trim translators
xinput IN inh inhb VDD VDDL VSS weylift_translator
xtrim0 TRIM0 trimh0 trimb0 VDD VDDL VSS weylift_translator
xtrim1 TRIM1 trimh1 trimb1 VDD VDDL VSS weylift_translator
xtrim2 TRIM2 trimh2 trimb2 VDD VDDL VSS weylift_translator

* sequencing
xdeadtime inh inhb vgn1 pon gn3 VDDL VSS weylift_deadtime
xchannel pon trimh0 trimh1 trimh2 vgn2 ready vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 VDD VDDL VSS weylift_channel
* one channel, so the other three requests are held inactive
xpulse ready VSS VSS VSS vgn2 meter line_meter VDD VDDL VSS weylift_pulse

* high side
xlevelup vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 gp6 VPP VDDL VSS weylift_levelup
xoutpair gp6 gn3 OUT VPP VSS weylift_outpair

* routing estimates between blocks
cwire_pon pon VSS 10f
cwire_vgn1 vgn1 VSS 20f
cwire_gn3 gn3 VSS 20f
cwire_lines_base line_base VSS 20f
cwire_line_trim0 line_trim0 VSS 5f
cwire_line_trim1 line_trim1 VSS 5f
cwire_line_trim2 line_trim2 VSS 10f
cwire_line_meter line_meter VSS 5f
cwire_meter meter VSS 5f
cwire_kick kick VSS 10f
cwire_vgn2 vgn2 VSS 10f
cwire_ready ready VSS 10f
.ends
