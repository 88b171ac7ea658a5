.subckt weylift4 IN0 IN1 IN2 IN3 TRIM0_0 TRIM0_1 TRIM0_2 TRIM1_0 TRIM1_1 TRIM1_2 TRIM2_0 TRIM2_1 TRIM2_2 TRIM3_0 TRIM3_1 TRIM3_2 OUT0 OUT1 OUT2 OUT3 VDD VDDL VPP VSS

* channel 0
xinput0 IN0 inh_0 inhb_0 VDD VDDL VSS weylift_translator
xtrim0_0 TRIM0_0 trimh0_0 trimb0_0 VDD VDDL VSS weylift_translator
xtrim0_1 TRIM0_1 trimh1_0 trimb1_0 VDD VDDL VSS weylift_translator
xtrim0_2 TRIM0_2 trimh2_0 trimb2_0 VDD VDDL VSS weylift_translator
xdeadtime0 inh_0 inhb_0 vgn1_0 pon_0 gn3_0 VDDL VSS weylift_deadtime
xchannel0 pon_0 trimh0_0 trimh1_0 trimh2_0 vgn2 ready_0 vgn1_0 kick_0 hold_0 line_base_0 line_trim0_0 line_trim1_0 line_trim2_0 VDD VDDL VSS weylift_channel
xlevelup0 vgn1_0 kick_0 hold_0 line_base_0 line_trim0_0 line_trim1_0 line_trim2_0 gp6_0 VPP VDDL VSS weylift_levelup
xoutpair0 gp6_0 gn3_0 OUT0 VPP VSS weylift_outpair

* channel 1
xinput1 IN1 inh_1 inhb_1 VDD VDDL VSS weylift_translator
xtrim1_0 TRIM1_0 trimh0_1 trimb0_1 VDD VDDL VSS weylift_translator
xtrim1_1 TRIM1_1 trimh1_1 trimb1_1 VDD VDDL VSS weylift_translator
xtrim1_2 TRIM1_2 trimh2_1 trimb2_1 VDD VDDL VSS weylift_translator
xdeadtime1 inh_1 inhb_1 vgn1_1 pon_1 gn3_1 VDDL VSS weylift_deadtime
xchannel1 pon_1 trimh0_1 trimh1_1 trimh2_1 vgn2 ready_1 vgn1_1 kick_1 hold_1 line_base_1 line_trim0_1 line_trim1_1 line_trim2_1 VDD VDDL VSS weylift_channel
xlevelup1 vgn1_1 kick_1 hold_1 line_base_1 line_trim0_1 line_trim1_1 line_trim2_1 gp6_1 VPP VDDL VSS weylift_levelup
xoutpair1 gp6_1 gn3_1 OUT1 VPP VSS weylift_outpair

* channel 2
xinput2 IN2 inh_2 inhb_2 VDD VDDL VSS weylift_translator
xtrim2_0 TRIM2_0 trimh0_2 trimb0_2 VDD VDDL VSS weylift_translator
xtrim2_1 TRIM2_1 trimh1_2 trimb1_2 VDD VDDL VSS weylift_translator
xtrim2_2 TRIM2_2 trimh2_2 trimb2_2 VDD VDDL VSS weylift_translator
xdeadtime2 inh_2 inhb_2 vgn1_2 pon_2 gn3_2 VDDL VSS weylift_deadtime
xchannel2 pon_2 trimh0_2 trimh1_2 trimh2_2 vgn2 ready_2 vgn1_2 kick_2 hold_2 line_base_2 line_trim0_2 line_trim1_2 line_trim2_2 VDD VDDL VSS weylift_channel
xlevelup2 vgn1_2 kick_2 hold_2 line_base_2 line_trim0_2 line_trim1_2 line_trim2_2 gp6_2 VPP VDDL VSS weylift_levelup
xoutpair2 gp6_2 gn3_2 OUT2 VPP VSS weylift_outpair

* channel 3
xinput3 IN3 inh_3 inhb_3 VDD VDDL VSS weylift_translator
xtrim3_0 TRIM3_0 trimh0_3 trimb0_3 VDD VDDL VSS weylift_translator
xtrim3_1 TRIM3_1 trimh1_3 trimb1_3 VDD VDDL VSS weylift_translator
xtrim3_2 TRIM3_2 trimh2_3 trimb2_3 VDD VDDL VSS weylift_translator
xdeadtime3 inh_3 inhb_3 vgn1_3 pon_3 gn3_3 VDDL VSS weylift_deadtime
xchannel3 pon_3 trimh0_3 trimh1_3 trimh2_3 vgn2 ready_3 vgn1_3 kick_3 hold_3 line_base_3 line_trim0_3 line_trim1_3 line_trim2_3 VDD VDDL VSS weylift_channel
xlevelup3 vgn1_3 kick_3 hold_3 line_base_3 line_trim0_3 line_trim1_3 line_trim2_3 gp6_3 VPP VDDL VSS weylift_levelup
xoutpair3 gp6_3 gn3_3 OUT3 VPP VSS weylift_outpair

* shared pulse generator
xpulse ready_0 ready_1 ready_2 ready_3 vgn2 meter line_meter VDD VDDL VSS weylift_pulse

* routing estimates between blocks
cwire_pon_0 pon_0 VSS 10f
cwire_vgn1_0 vgn1_0 VSS 20f
cwire_gn3_0 gn3_0 VSS 20f
cwire_lines_base_0 line_base_0 VSS 20f
cwire_line_trim0_0 line_trim0_0 VSS 5f
cwire_line_trim1_0 line_trim1_0 VSS 5f
cwire_line_trim2_0 line_trim2_0 VSS 10f
cwire_kick_0 kick_0 VSS 10f
cwire_ready_0 ready_0 VSS 20f
cwire_pon_1 pon_1 VSS 10f
cwire_vgn1_1 vgn1_1 VSS 20f
cwire_gn3_1 gn3_1 VSS 20f
cwire_lines_base_1 line_base_1 VSS 20f
cwire_line_trim0_1 line_trim0_1 VSS 5f
cwire_line_trim1_1 line_trim1_1 VSS 5f
cwire_line_trim2_1 line_trim2_1 VSS 10f
cwire_kick_1 kick_1 VSS 10f
cwire_ready_1 ready_1 VSS 20f
cwire_pon_2 pon_2 VSS 10f
cwire_vgn1_2 vgn1_2 VSS 20f
cwire_gn3_2 gn3_2 VSS 20f
cwire_lines_base_2 line_base_2 VSS 20f
cwire_line_trim0_2 line_trim0_2 VSS 5f
cwire_line_trim1_2 line_trim1_2 VSS 5f
cwire_line_trim2_2 line_trim2_2 VSS 10f
cwire_kick_2 kick_2 VSS 10f
cwire_ready_2 ready_2 VSS 20f
cwire_pon_3 pon_3 VSS 10f
cwire_vgn1_3 vgn1_3 VSS 20f
cwire_gn3_3 gn3_3 VSS 20f
cwire_lines_base_3 line_base_3 VSS 20f
cwire_line_trim0_3 line_trim0_3 VSS 5f
cwire_line_trim1_3 line_trim1_3 VSS 5f
cwire_line_trim2_3 line_trim2_3 VSS 10f
cwire_kick_3 kick_3 VSS 10f
cwire_ready_3 ready_3 VSS 20f
cwire_line_meter line_meter VSS 5f
cwire_meter meter VSS 5f
* VGN2 runs past all four channels
cwire_vgn2 vgn2 VSS 40f
.ends
