static supply currents of the four channels, VPP's channel by channel, every input low then high, at codes 0 and 7
.param code=0

* KLU solves the four channels about a fifth faster than the default solver
.options klu

* top level, block by block
* The blocks are placed as cells/weylift4.spice places them, except that each level-up stage and output pair has a VPP
* source of its own, so that its share is a branch current, which the extracted netlists keep. Every channel's trim bits
* share the three code sources.
* channel 0
xinput0 in0 inh_0 inhb_0 vdd vddl 0 weylift_translator
xtrim0_0 trim0 trimh0_0 trimb0_0 vdd vddl 0 weylift_translator
xtrim0_1 trim1 trimh1_0 trimb1_0 vdd vddl 0 weylift_translator
xtrim0_2 trim2 trimh2_0 trimb2_0 vdd vddl 0 weylift_translator
xdeadtime0 inh_0 inhb_0 vgn1_0 pon_0 gn3_0 vddl 0 weylift_deadtime
xchannel0 pon_0 trimh0_0 trimh1_0 trimh2_0 vgn2 ready_0 vgn1_0 kick_0 hold_0 line_base_0 line_trim0_0 line_trim1_0 line_trim2_0 vdd vddl 0 weylift_channel
xlevelup0 vgn1_0 kick_0 hold_0 line_base_0 line_trim0_0 line_trim1_0 line_trim2_0 gp6_0 vpp_levelup0 vddl 0 weylift_levelup
xoutpair0 gp6_0 gn3_0 out0 vpp_outpair0 0 weylift_outpair
* channel 1
xinput1 in1 inh_1 inhb_1 vdd vddl 0 weylift_translator
xtrim1_0 trim0 trimh0_1 trimb0_1 vdd vddl 0 weylift_translator
xtrim1_1 trim1 trimh1_1 trimb1_1 vdd vddl 0 weylift_translator
xtrim1_2 trim2 trimh2_1 trimb2_1 vdd vddl 0 weylift_translator
xdeadtime1 inh_1 inhb_1 vgn1_1 pon_1 gn3_1 vddl 0 weylift_deadtime
xchannel1 pon_1 trimh0_1 trimh1_1 trimh2_1 vgn2 ready_1 vgn1_1 kick_1 hold_1 line_base_1 line_trim0_1 line_trim1_1 line_trim2_1 vdd vddl 0 weylift_channel
xlevelup1 vgn1_1 kick_1 hold_1 line_base_1 line_trim0_1 line_trim1_1 line_trim2_1 gp6_1 vpp_levelup1 vddl 0 weylift_levelup
xoutpair1 gp6_1 gn3_1 out1 vpp_outpair1 0 weylift_outpair
* channel 2
xinput2 in2 inh_2 inhb_2 vdd vddl 0 weylift_translator
xtrim2_0 trim0 trimh0_2 trimb0_2 vdd vddl 0 weylift_translator
xtrim2_1 trim1 trimh1_2 trimb1_2 vdd vddl 0 weylift_translator
xtrim2_2 trim2 trimh2_2 trimb2_2 vdd vddl 0 weylift_translator
xdeadtime2 inh_2 inhb_2 vgn1_2 pon_2 gn3_2 vddl 0 weylift_deadtime
xchannel2 pon_2 trimh0_2 trimh1_2 trimh2_2 vgn2 ready_2 vgn1_2 kick_2 hold_2 line_base_2 line_trim0_2 line_trim1_2 line_trim2_2 vdd vddl 0 weylift_channel
xlevelup2 vgn1_2 kick_2 hold_2 line_base_2 line_trim0_2 line_trim1_2 line_trim2_2 gp6_2 vpp_levelup2 vddl 0 weylift_levelup
xoutpair2 gp6_2 gn3_2 out2 vpp_outpair2 0 weylift_outpair
* channel 3
xinput3 in3 inh_3 inhb_3 vdd vddl 0 weylift_translator
xtrim3_0 trim0 trimh0_3 trimb0_3 vdd vddl 0 weylift_translator
xtrim3_1 trim1 trimh1_3 trimb1_3 vdd vddl 0 weylift_translator
xtrim3_2 trim2 trimh2_3 trimb2_3 vdd vddl 0 weylift_translator
xdeadtime3 inh_3 inhb_3 vgn1_3 pon_3 gn3_3 vddl 0 weylift_deadtime
xchannel3 pon_3 trimh0_3 trimh1_3 trimh2_3 vgn2 ready_3 vgn1_3 kick_3 hold_3 line_base_3 line_trim0_3 line_trim1_3 line_trim2_3 vdd vddl 0 weylift_channel
xlevelup3 vgn1_3 kick_3 hold_3 line_base_3 line_trim0_3 line_trim1_3 line_trim2_3 gp6_3 vpp_levelup3 vddl 0 weylift_levelup
xoutpair3 gp6_3 gn3_3 out3 vpp_outpair3 0 weylift_outpair
* shared pulse generator
xpulse ready_0 ready_1 ready_2 ready_3 vgn2 meter line_meter vdd vddl 0 weylift_pulse
* routing estimates between blocks
cwire_pon_0 pon_0 0 10f
cwire_vgn1_0 vgn1_0 0 20f
cwire_gn3_0 gn3_0 0 20f
cwire_lines_base_0 line_base_0 0 20f
cwire_line_trim0_0 line_trim0_0 0 5f
cwire_line_trim1_0 line_trim1_0 0 5f
cwire_line_trim2_0 line_trim2_0 0 10f
cwire_kick_0 kick_0 0 10f
cwire_ready_0 ready_0 0 20f
cwire_pon_1 pon_1 0 10f
cwire_vgn1_1 vgn1_1 0 20f
cwire_gn3_1 gn3_1 0 20f
cwire_lines_base_1 line_base_1 0 20f
cwire_line_trim0_1 line_trim0_1 0 5f
cwire_line_trim1_1 line_trim1_1 0 5f
cwire_line_trim2_1 line_trim2_1 0 10f
cwire_kick_1 kick_1 0 10f
cwire_ready_1 ready_1 0 20f
cwire_pon_2 pon_2 0 10f
cwire_vgn1_2 vgn1_2 0 20f
cwire_gn3_2 gn3_2 0 20f
cwire_lines_base_2 line_base_2 0 20f
cwire_line_trim0_2 line_trim0_2 0 5f
cwire_line_trim1_2 line_trim1_2 0 5f
cwire_line_trim2_2 line_trim2_2 0 10f
cwire_kick_2 kick_2 0 10f
cwire_ready_2 ready_2 0 20f
cwire_pon_3 pon_3 0 10f
cwire_vgn1_3 vgn1_3 0 20f
cwire_gn3_3 gn3_3 0 20f
cwire_lines_base_3 line_base_3 0 20f
cwire_line_trim0_3 line_trim0_3 0 5f
cwire_line_trim1_3 line_trim1_3 0 5f
cwire_line_trim2_3 line_trim2_3 0 10f
cwire_kick_3 kick_3 0 10f
cwire_ready_3 ready_3 0 20f
cwire_line_meter line_meter 0 5f
cwire_meter meter 0 5f
cwire_vgn2 vgn2 0 40f

* supplies ramp together from zero, so no run starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp_levelup0 vpp_levelup0 0 pwl(0 0 10u {vpp})
vvpp_outpair0 vpp_outpair0 0 pwl(0 0 10u {vpp})
vvpp_levelup1 vpp_levelup1 0 pwl(0 0 10u {vpp})
vvpp_outpair1 vpp_outpair1 0 pwl(0 0 10u {vpp})
vvpp_levelup2 vpp_levelup2 0 pwl(0 0 10u {vpp})
vvpp_outpair2 vpp_outpair2 0 pwl(0 0 10u {vpp})
vvpp_levelup3 vpp_levelup3 0 pwl(0 0 10u {vpp})
vvpp_outpair3 vpp_outpair3 0 pwl(0 0 10u {vpp})

* the input buffers have a VDD source of their own, so vvdd feeds the part alone
vvdd_buffer vdd_buffer 0 pwl(0 0 10u {vdd})
xbuffer0 input 0 0 vdd_buffer vdd_buffer in0 sky130_fd_sc_hd__buf_2
xbuffer1 input 0 0 vdd_buffer vdd_buffer in1 sky130_fd_sc_hd__buf_2
xbuffer2 input 0 0 vdd_buffer vdd_buffer in2 sky130_fd_sc_hd__buf_2
xbuffer3 input 0 0 vdd_buffer vdd_buffer in3 sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 300u 0 300.001u {vdd})
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
rload0 out0 load0 2k
cload0 load0 0 20p
rload1 out1 load1 2k
cload1 load1 0 20p
rload2 out2 load2 2k
cload2 load2 0 20p
rload3 out3 load3 2k
cload3 load3 0 20p
.save i(vvpp_levelup0) i(vvpp_outpair0) i(vvpp_levelup1) i(vvpp_outpair1) i(vvpp_levelup2) i(vvpp_outpair2) i(vvpp_levelup3) i(vvpp_outpair3) i(vvdd) i(vvddl)

.control
let worst_low = 0
let worst_high = 0
let worst_vdd_low = -1e12
let worst_vdd_high = -1e12
let worst_vddl_low = -1e12
let worst_vddl_high = -1e12
foreach c 0 7
  alterparam code = $c
  reset
  tran 1u 600u
  let outpair0 = -i(vvpp_outpair0)*1e9
  let channel0 = -i(vvpp_levelup0)*1e9 + outpair0
  let outpair1 = -i(vvpp_outpair1)*1e9
  let channel1 = -i(vvpp_levelup1)*1e9 + outpair1
  let outpair2 = -i(vvpp_outpair2)*1e9
  let channel2 = -i(vvpp_levelup2)*1e9 + outpair2
  let outpair3 = -i(vvpp_outpair3)*1e9
  let channel3 = -i(vvpp_levelup3)*1e9 + outpair3
  let ivpp = channel0 + channel1 + channel2 + channel3
  let ivdd = -i(vvdd)*1e9
  let ivddl = -i(vvddl)*1e9
  meas tran low avg ivpp from=200u to=300u
  meas tran high avg ivpp from=500u to=600u
  meas tran channel0_low avg channel0 from=200u to=300u
  meas tran channel0_high avg channel0 from=500u to=600u
  meas tran outpair0_low avg outpair0 from=200u to=300u
  meas tran outpair0_high avg outpair0 from=500u to=600u
  meas tran channel1_low avg channel1 from=200u to=300u
  meas tran channel1_high avg channel1 from=500u to=600u
  meas tran outpair1_low avg outpair1 from=200u to=300u
  meas tran outpair1_high avg outpair1 from=500u to=600u
  meas tran channel2_low avg channel2 from=200u to=300u
  meas tran channel2_high avg channel2 from=500u to=600u
  meas tran outpair2_low avg outpair2 from=200u to=300u
  meas tran outpair2_high avg outpair2 from=500u to=600u
  meas tran channel3_low avg channel3 from=200u to=300u
  meas tran channel3_high avg channel3 from=500u to=600u
  meas tran outpair3_low avg outpair3 from=200u to=300u
  meas tran outpair3_high avg outpair3 from=500u to=600u
  meas tran vdd_low avg ivdd from=200u to=300u
  meas tran vdd_high avg ivdd from=500u to=600u
  meas tran vddl_low avg ivddl from=200u to=300u
  meas tran vddl_high avg ivddl from=500u to=600u
  echo "ivpp_low_code$c = $&low"
  echo "ivpp_high_code$c = $&high"
  echo "share_channel0_low_code$c = $&channel0_low"
  echo "share_channel0_high_code$c = $&channel0_high"
  echo "share_outpair0_low_code$c = $&outpair0_low"
  echo "share_outpair0_high_code$c = $&outpair0_high"
  echo "share_channel1_low_code$c = $&channel1_low"
  echo "share_channel1_high_code$c = $&channel1_high"
  echo "share_outpair1_low_code$c = $&outpair1_low"
  echo "share_outpair1_high_code$c = $&outpair1_high"
  echo "share_channel2_low_code$c = $&channel2_low"
  echo "share_channel2_high_code$c = $&channel2_high"
  echo "share_outpair2_low_code$c = $&outpair2_low"
  echo "share_outpair2_high_code$c = $&outpair2_high"
  echo "share_channel3_low_code$c = $&channel3_low"
  echo "share_channel3_high_code$c = $&channel3_high"
  echo "share_outpair3_low_code$c = $&outpair3_low"
  echo "share_outpair3_high_code$c = $&outpair3_high"
  echo "ivdd_low_code$c = $&vdd_low"
  echo "ivdd_high_code$c = $&vdd_high"
  echo "ivddl_low_code$c = $&vddl_low"
  echo "ivddl_high_code$c = $&vddl_high"
  if low > worst_low
    let worst_low = low
  end
  if high > worst_high
    let worst_high = high
  end
  if vdd_low > worst_vdd_low
    let worst_vdd_low = vdd_low
  end
  if vdd_high > worst_vdd_high
    let worst_vdd_high = vdd_high
  end
  if vddl_low > worst_vddl_low
    let worst_vddl_low = vddl_low
  end
  if vddl_high > worst_vddl_high
    let worst_vddl_high = vddl_high
  end
end
echo "ivpp_low_na = $&worst_low"
echo "ivpp_high_na = $&worst_high"
echo "ivdd_low_na = $&worst_vdd_low"
echo "ivdd_high_na = $&worst_vdd_high"
echo "ivddl_low_na = $&worst_vddl_low"
echo "ivddl_high_na = $&worst_vddl_high"
.endc
.end
