.subckt weylift_levelup VGN1 VGN2 HOLD TRIMH0 TRIMH1 TRIMH2 GP6 VPP VDDL VSS

* restore path
* the cascode is also the limiter, about 300 uA at tt, so M4 stays under 4.5 V gate-source
xcascode_restore gp4 VDDL restore VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* short switch keeps the VGN1 load small
xm1 restore VGN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode unit, M5 is sixteen of it
xm4 gp4 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* release
* gp6 itself pulls gp4 to VPP once it falls, because the M4 diode alone leaves M5 conducting for microseconds
* long enough that M1 still overpowers it at the start of the falling edge
xrelease gp4 GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* k of 16 gives about 5 mA to return gp6 within tau1
xm5_0 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_1 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_2 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_3 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_4 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_5 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_6 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_7 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_8 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_9 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_10 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_11 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_12 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_13 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_14 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5_15 GP6 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leakage keeper
* 40 um of off PMOS, whose leakage outweighs the legs' in the OUT-high state, so a long hold ends with M6 weakening, not with more stress
xkeeper_0 GP6 VPP VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkeeper_1 GP6 VPP VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gate hold capacitor C1
* 3 pF keeps the rising-edge feedthrough through the drift-region Cgd of M6 near 0.8 V at VPP 9 V
* top plates on gp6 keep the bottom plates' substrate capacitance on the quiet VPP
xc1a GP6 VPP sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc1b GP6 VPP sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* hold leg
xcascode_hold gp4 VDDL hold_drain VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_hold hold_drain HOLD hold_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sixteen off leg switches, more than ten times the legs' switch width over k, so M5 holds ten times their leakage
xreference_0 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_1 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_2 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_3 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_4 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_5 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_6 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_7 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_8 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_9 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_10 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_11 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_12 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_13 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_14 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreference_15 hold_source VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matched hold reference
* twelve copies of a disabled leg unit with their drains near VPP, so their drain leakage follows the legs' own at every temperature and M5 holds gp6 with k times it
xmatch_limit_0 gp4 VSS match_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_0 match_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_1 gp4 VSS match_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_1 match_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_2 gp4 VSS match_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_2 match_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_3 gp4 VSS match_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_3 match_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_4 gp4 VSS match_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_4 match_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_5 gp4 VSS match_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_5 match_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_6 gp4 VSS match_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_6 match_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_7 gp4 VSS match_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_7 match_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_8 gp4 VSS match_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_8 match_8 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_9 gp4 VSS match_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_9 match_9 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_10 gp4 VSS match_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_10 match_10 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_limit_11 gp4 VSS match_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmatch_switch_11 match_11 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* base leg M2
* each unit is a limiter, about 70 uA with its gate on VDDL, that also serves as the switch's cascode
* a 1 um width keeps the channel transit under 1 ns, where 5 um by 40 um units left a 30 ns discharge tail
xlimit_base0 GP6 VDDL leg_base0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base0 leg_base0 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base1 GP6 VDDL leg_base1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base1 leg_base1 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base2 GP6 VDDL leg_base2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base2 leg_base2 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base3 GP6 VDDL leg_base3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base3 leg_base3 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base4 GP6 VDDL leg_base4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base4 leg_base4 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base5 GP6 VDDL leg_base5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base5 leg_base5 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base6 GP6 VDDL leg_base6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base6 leg_base6 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base7 GP6 VDDL leg_base7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base7 leg_base7 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base8 GP6 VDDL leg_base8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base8 leg_base8 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base9 GP6 VDDL leg_base9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base9 leg_base9 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_base10 GP6 VDDL leg_base10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_base10 leg_base10 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim legs of 1, 2 and 4 units
* the enable sits on the limiter gate, so a disabled unit is a cascode with its gate low
xlimit_trim0 GP6 TRIMH0 leg_trim0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim0 leg_trim0 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_trim1_0 GP6 TRIMH1 leg_trim1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim1_0 leg_trim1_0 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_trim1_1 GP6 TRIMH1 leg_trim1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim1_1 leg_trim1_1 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_trim2_0 GP6 TRIMH2 leg_trim2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim2_0 leg_trim2_0 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_trim2_1 GP6 TRIMH2 leg_trim2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim2_1 leg_trim2_1 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_trim2_2 GP6 TRIMH2 leg_trim2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim2_2 leg_trim2_2 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlimit_trim2_3 GP6 TRIMH2 leg_trim2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_trim2_3 leg_trim2_3 VGN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwire_gp6 GP6 VSS 30f
cwire_gp4 gp4 VSS 10f
cwire_vgn2 VGN2 VSS 30f
.ends
