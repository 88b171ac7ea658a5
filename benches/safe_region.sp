safe-region part, the trimmed_part stimulus with C1 and the VGN2 start delay as parameters
.param code=3
.param c1_side=27 start_length=7

* top level, placed here with the swept parameters
* It keeps the name, instance names and nets of cells/weylift.spice, so that trimmed_part's probes and device list apply unchanged.
.subckt weylift IN TRIM0 TRIM1 TRIM2 OUT VDD VDDL VPP VSS

* input and trim translators
xinput IN inh inhb VDD VDDL VSS weylift_translator
xtrim0 TRIM0 trimh0 trimb0 VDD VDDL VSS weylift_translator
xtrim1 TRIM1 trimh1 trimb1 VDD VDDL VSS weylift_translator
xtrim2 TRIM2 trimh2 trimb2 VDD VDDL VSS weylift_translator

* sequencing
xdeadtime inh inhb vgn1 pon gn3 VDDL VSS weylift_deadtime
xchannel pon trimh0 trimh1 trimh2 vgn2 ready vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 VDD VDDL VSS weylift_channel start_length={start_length}
xpulse ready VSS VSS VSS vgn2 meter line_meter VDD VDDL VSS weylift_pulse

* high side
xlevelup vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 gp6 VPP VDDL VSS weylift_levelup c1_side={c1_side}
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

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift

* supplies ramp together from zero, so no run starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* input through the kit buffer
* The tester's slot comes first, high from 20 to 30.6 us, then cycles at 40, 50 and 60 us and the hold from 70 us.
vvdd_buffer vdd_buffer 0 pwl(0 0 10u {vdd})
xbuffer input 0 0 vdd_buffer vdd_buffer in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0
+ 20u 0 20.001u {vdd} 30.6u {vdd} 30.601u 0
+ 40u 0 40.001u {vdd} 45u {vdd} 45.001u 0
+ 50u 0 50.001u {vdd} 55u {vdd} 55.001u 0
+ 60u 0 60.001u {vdd} 65u {vdd} 65.001u 0
+ 70u 0 70.001u {vdd})

* trim code
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

* load and the tester's 1 mA sink, in its slot and through the hold
rload out load 2k
cload load 0 20p
isink out 0 pwl(0 0 20.5u 0 20.501u 1m 30.5u 1m 30.501u 0 70.5u 0 70.501u 1m)

* M5 sense copy
* Device currents are lost in extraction, so one M5 unit is copied on the bench, driven by copies of gp4, gp6 and
* VPP, which load nothing. Sixteen times its current estimates M5's, without M5's own mismatch.
bm5_gate m5_gate 0 v=v(xdut.xlevelup.gp4)
bm5_drain m5_drain 0 v=v(xdut.gp6)
bm5_supply m5_supply 0 v=v(vpp)
vm5_sense m5_supply m5_source 0
xm5_copy m5_drain m5_gate m5_source m5_supply sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C1 probe
* three units of the swept side, ramped by 1 V with the supplies, whose charge gives C1 at the corner
xc1_probe_a c1_probe 0 sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
xc1_probe_b c1_probe 0 sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
xc1_probe_c c1_probe 0 sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
vc1_probe c1_probe 0 pwl(0 0 10u 1)

.save v(in) v(out) v(vpp) v(vddl) v(xdut.gp6) v(xdut.xlevelup.gp4) v(xdut.vgn1) v(xdut.vgn2) v(xdut.gn3)
.save i(vvdd) i(vvddl) i(vvpp) i(vm5_sense) i(vc1_probe)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 100n 270u
wrdata measure_wave.txt all
.endc
.end
