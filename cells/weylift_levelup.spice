.subckt weylift_levelup VGN1 KICK HOLD LINE_BASE LINE_TRIM0 LINE_TRIM1 LINE_TRIM2 GP6 VPP VDDL VSS c1_side=27

* restore path
* The cascode is also the limiter, about 250 uA at tt, so M4 stays under 4.5 V gate-source. Its channel is kept small, because the restore node refills through it from gp4 after VGN1 and would draw gp4 down again after the kick.
xcascode_restore gp4 VDDL restore VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short switch keeps the VGN1 load small
xm1 restore VGN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode unit, M5 is sixteen of it
xm4 gp4 gp4 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* release
* gp6 itself holds gp4 at VPP once it falls, because the M4 diode alone leaves M5 conducting for microseconds
* long enough that M1 still overpowers it at the start of the falling edge
xrelease gp4 GP6 VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* k of 16 gives about 5 mA to return gp6 within the falling VGN1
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

* kick
* The end of the rising VGN1 lifts gp4 to VPP through this capacitor, so M5 is off before the legs start; nothing on the VPP side can, since gp6 is still at VPP and the release is off.
* The series pair divides the voltage only while the middle plate keeps its power-up charge. The diode takes the plate to VSS at rest, so the upper unit then holds nearly VPP, beyond the kit's 5.0 V MIM rating. Each unit is twice the single unit's area, so the series pair gives the single unit's 250 fF.
* upper unit's top plate on gp4, so the lower unit's substrate capacitance loads the driven KICK
xkick_upper gp4 kick_middle sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
xkick_lower kick_middle KICK sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* The plates between the units have no other DC path. A minimum diffusion diode to VSS defines them in the operating point and leaks femtoamps, and it clamps them whenever KICK falls.
dkick_middle VSS kick_middle sky130_fd_pr__diode_pw2nd_11v0 area=0.2025 pj=1.8

* leakage keeper
* In the OUT-high state a pmos mirror returns three times the leakage of ten disabled leg units to gp6, 30 units against the 23 legs that take from it, so a long hold ends with M6 weakening and never with more stress. An off pmos alone cannot do it, since nmos and pmos leakage part by a factor of 100 between the sf and fs corners.
* long channels keep the ratio in deep subthreshold, where the mirror works
xkeeper_diode keep keep VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeeper_0 GP6 keep VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeeper_1 GP6 keep VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeeper_2 GP6 keep VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeeper_cascode_0 keep VDDL keeper_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_0 keeper_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_1 keep VDDL keeper_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_1 keeper_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_2 keep VDDL keeper_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_2 keeper_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_3 keep VDDL keeper_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_3 keeper_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_4 keep VDDL keeper_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_4 keeper_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_5 keep VDDL keeper_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_5 keeper_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_6 keep VDDL keeper_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_6 keeper_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_7 keep VDDL keeper_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_7 keeper_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_8 keep VDDL keeper_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_8 keeper_8 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_cascode_9 keep VDDL keeper_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkeeper_limit_9 keeper_9 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate hold capacitor C1
* 4.6 pF holds the feedthrough of M6's drift-region Cgd to about 0.2 V for a full OUT swing, so a short low input pulse that leaves OUT high, and with it no rising-edge feedthrough, sets gp6 less than 0.1 V deeper than a full edge
* top plates on gp6 keep the bottom plates' substrate capacitance on the quiet VPP
xc1a GP6 VPP sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
xc1b GP6 VPP sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
xc1c GP6 VPP sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}

* hold leg
xcascode_hold gp4 VDDL hold_drain VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_hold hold_drain HOLD hold_source VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sixteen off switches set a leakage-sized hold current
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
* fifteen copies of a disabled leg unit with their drains near VPP, so their leakage follows the legs' own at every temperature and M5 holds gp6 with sixteen times it
xmatch_cascode_0 gp4 VDDL match_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_0 match_0 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_1 gp4 VDDL match_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_1 match_1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_2 gp4 VDDL match_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_2 match_2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_3 gp4 VDDL match_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_3 match_3 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_4 gp4 VDDL match_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_4 match_4 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_5 gp4 VDDL match_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_5 match_5 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_6 gp4 VDDL match_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_6 match_6 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_7 gp4 VDDL match_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_7 match_7 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_8 gp4 VDDL match_8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_8 match_8 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_9 gp4 VDDL match_9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_9 match_9 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_10 gp4 VDDL match_10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_10 match_10 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_11 gp4 VDDL match_11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_11 match_11 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_12 gp4 VDDL match_12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_12 match_12 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_13 gp4 VDDL match_13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_13 match_13 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_cascode_14 gp4 VDDL match_14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmatch_limit_14 match_14 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* leg units
* Each unit is a limiter, about 65 uA at tt with its gate line at VDD, under a cascode on VDDL that keeps its drain near 3.5 V. The line is pulsed, so the limiter stays saturated down to gp6 of about 1.2 V and no leg node refills from gp6 after the pulse. Above about 5 V of drain-source voltage impact ionisation adds current that the meter would not see.
* base leg M2
xcascode_base0 GP6 VDDL leg_base0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base0 leg_base0 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base1 GP6 VDDL leg_base1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base1 leg_base1 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base2 GP6 VDDL leg_base2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base2 leg_base2 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base3 GP6 VDDL leg_base3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base3 leg_base3 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base4 GP6 VDDL leg_base4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base4 leg_base4 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base5 GP6 VDDL leg_base5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base5 leg_base5 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base6 GP6 VDDL leg_base6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base6 leg_base6 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base7 GP6 VDDL leg_base7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base7 leg_base7 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base8 GP6 VDDL leg_base8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base8 leg_base8 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base9 GP6 VDDL leg_base9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base9 leg_base9 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base10 GP6 VDDL leg_base10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base10 leg_base10 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base11 GP6 VDDL leg_base11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base11 leg_base11 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base12 GP6 VDDL leg_base12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base12 leg_base12 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base13 GP6 VDDL leg_base13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base13 leg_base13 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base14 GP6 VDDL leg_base14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base14 leg_base14 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_base15 GP6 VDDL leg_base15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_base15 leg_base15 LINE_BASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* trim legs of 1, 2 and 4 units
xcascode_trim0 GP6 VDDL leg_trim0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim0 leg_trim0 LINE_TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_trim1_0 GP6 VDDL leg_trim1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim1_0 leg_trim1_0 LINE_TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_trim1_1 GP6 VDDL leg_trim1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim1_1 leg_trim1_1 LINE_TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_trim2_0 GP6 VDDL leg_trim2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim2_0 leg_trim2_0 LINE_TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_trim2_1 GP6 VDDL leg_trim2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim2_1 leg_trim2_1 LINE_TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_trim2_2 GP6 VDDL leg_trim2_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim2_2 leg_trim2_2 LINE_TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode_trim2_3 GP6 VDDL leg_trim2_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlimit_trim2_3 leg_trim2_3 LINE_TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The meter's replica unit is in the pulse generator now, and the drawn row keeps a dummy unit in its place.
.ends
