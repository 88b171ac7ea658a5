four trimmed channels in patterns, then a 200 us high hold at 1 mA on every channel, each channel at its tester's code
.include cells/weylift4.spice
.param code0=3 code1=3 code2=3 code3=3
.param offset_inside=0.5n offset_outside=3n offset_fall=15n
.param slot=1

* KLU solves the four channels about a fifth faster than the default solver, with the same waveforms to a microvolt
.options klu

xdut in0 in1 in2 in3 trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2 out0 out1 out2 out3 vdd vddl vpp 0 weylift4

* supplies ramp together from zero, so no run starts from an ambiguous operating point
* Each supply reaches the part through 10 ohm, the output resistance of a patch's coin cell or small boost converter
* with its flex wiring, and no decoupling capacitor, so that the channels' edges meet in the supplies.
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 10
vvddl vddl_source 0 pwl(0 0 10u {vddl})
rvddl vddl_source vddl 10
vvpp vpp_source 0 pwl(0 0 10u {vpp})
rvpp vpp_source vpp 10

* inputs through the kit buffer
* The tester's slot comes first, every input high from 20 to 30.6 us while slot is 1. The trim runs stop at its end,
* and the probe and the measurement run with slot at 0, from the patterns at 35 us to the hold from 86 us.
* The second channel's grant edges and the first channel's fall into the third one's VGN2 come at the offsets that the probe run sets.
vvdd_buffer vdd_buffer 0 pwl(0 0 10u {vdd})
xbuffer0 input0 0 0 vdd_buffer vdd_buffer in0 sky130_fd_sc_hd__buf_2
xbuffer1 input1 0 0 vdd_buffer vdd_buffer in1 sky130_fd_sc_hd__buf_2
xbuffer2 input2 0 0 vdd_buffer vdd_buffer in2 sky130_fd_sc_hd__buf_2
xbuffer3 input3 0 0 vdd_buffer vdd_buffer in3 sky130_fd_sc_hd__buf_2
vinput0 input0 0 pwl(0 0
+ 20u 0 20.001u {vdd*slot} 30.6u {vdd*slot} 30.601u 0
+ 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0
+ 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0
+ 55u 0 55.001u {vdd} 68u {vdd} 68.001u 0
+ 71u 0 71.001u {vdd} 74u {vdd} 74.001u 0
+ 77u 0 77.001u {vdd} {80u+offset_fall} {vdd} {80.001u+offset_fall} 0
+ 86u 0 86.001u {vdd})
vinput1 input1 0 pwl(0 0
+ 20u 0 20.001u {vdd*slot} 30.6u {vdd*slot} 30.601u 0
+ 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0
+ 55u 0 55.001u {vdd} 68u {vdd} 68.001u 0
+ {71u+offset_outside} 0 {71.001u+offset_outside} {vdd} 74u {vdd} 74.001u 0
+ {77u+offset_inside} 0 {77.001u+offset_inside} {vdd} 83u {vdd} 83.001u 0
+ 86u 0 86.001u {vdd})
vinput2 input2 0 pwl(0 0
+ 20u 0 20.001u {vdd*slot} 30.6u {vdd*slot} 30.601u 0
+ 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0
+ 55u 0 55.001u {vdd} 68u {vdd} 68.001u 0
+ 80u 0 80.001u {vdd} 83u {vdd} 83.001u 0
+ 86u 0 86.001u {vdd})
vinput3 input3 0 pwl(0 0
+ 20u 0 20.001u {vdd*slot} 30.6u {vdd*slot} 30.601u 0
+ 45u 0 45.001u {vdd} 50u {vdd} 50.001u 0
+ 58u 0 58.001u {vdd} 63u {vdd} 63.001u 0
+ 68u 0 68.001u {vdd} 83u {vdd} 83.001u 0
+ 86u 0 86.001u {vdd})

* each channel's trim code
vtrim0_0 trim0_0_source 0 {vdd*(code0-2*floor(code0/2))}
vtrim0_1 trim0_1_source 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vtrim0_2 trim0_2_source 0 {vdd*floor(code0/4)}
vtrim1_0 trim1_0_source 0 {vdd*(code1-2*floor(code1/2))}
vtrim1_1 trim1_1_source 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vtrim1_2 trim1_2_source 0 {vdd*floor(code1/4)}
vtrim2_0 trim2_0_source 0 {vdd*(code2-2*floor(code2/2))}
vtrim2_1 trim2_1_source 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vtrim2_2 trim2_2_source 0 {vdd*floor(code2/4)}
vtrim3_0 trim3_0_source 0 {vdd*(code3-2*floor(code3/2))}
vtrim3_1 trim3_1_source 0 {vdd*(floor(code3/2)-2*floor(code3/4))}
vtrim3_2 trim3_2_source 0 {vdd*floor(code3/4)}
rtrim0_0 trim0_0_source trim0_0 1k
rtrim0_1 trim0_1_source trim0_1 1k
rtrim0_2 trim0_2_source trim0_2 1k
rtrim1_0 trim1_0_source trim1_0 1k
rtrim1_1 trim1_1_source trim1_1 1k
rtrim1_2 trim1_2_source trim1_2 1k
rtrim2_0 trim2_0_source trim2_0 1k
rtrim2_1 trim2_1_source trim2_1 1k
rtrim2_2 trim2_2_source trim2_2 1k
rtrim3_0 trim3_0_source trim3_0 1k
rtrim3_1 trim3_1_source trim3_1 1k
rtrim3_2 trim3_2_source trim3_2 1k

* loads and the tester's 1 mA sinks, in its slot and through the hold
rload0 out0 load0 2k
cload0 load0 0 20p
rload1 out1 load1 2k
cload1 load1 0 20p
rload2 out2 load2 2k
cload2 load2 0 20p
rload3 out3 load3 2k
cload3 load3 0 20p
isink0 out0 0 pwl(0 0 20.5u 0 20.501u {1m*slot} 30.5u {1m*slot} 30.501u 0 86.5u 0 86.501u 1m)
isink1 out1 0 pwl(0 0 20.5u 0 20.501u {1m*slot} 30.5u {1m*slot} 30.501u 0 86.5u 0 86.501u 1m)
isink2 out2 0 pwl(0 0 20.5u 0 20.501u {1m*slot} 30.5u {1m*slot} 30.501u 0 86.5u 0 86.501u 1m)
isink3 out3 0 pwl(0 0 20.5u 0 20.501u {1m*slot} 30.5u {1m*slot} 30.501u 0 86.5u 0 86.501u 1m)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 1u 286u
wrdata measure_wave.txt all
.endc
.end
