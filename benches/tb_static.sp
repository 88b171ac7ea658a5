static supply currents, VPP's block by block, IN low then high, at codes 0 and 7
.param code=0

* top level, block by block
* The blocks are placed as cells/weylift.spice places them, except that each block on VPP has a supply source of
* its own, so that its share is a branch current, which the extracted netlists keep.
xinput in inh inhb vdd vddl 0 weylift_translator
xtrim0 trim0 trimh0 trimb0 vdd vddl 0 weylift_translator
xtrim1 trim1 trimh1 trimb1 vdd vddl 0 weylift_translator
xtrim2 trim2 trimh2 trimb2 vdd vddl 0 weylift_translator
xdeadtime inh inhb vgn1 pon gn3 vddl 0 weylift_deadtime
xchannel pon trimh0 trimh1 trimh2 vgn2 ready vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 vdd vddl 0 weylift_channel
xpulse ready 0 0 0 vgn2 meter line_meter vdd vddl 0 weylift_pulse
xlevelup vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 gp6 vpp_levelup vddl 0 weylift_levelup
xoutpair gp6 gn3 out vpp_outpair 0 weylift_outpair
cwire_pon pon 0 10f
cwire_vgn1 vgn1 0 20f
cwire_gn3 gn3 0 20f
cwire_lines_base line_base 0 20f
cwire_line_trim0 line_trim0 0 5f
cwire_line_trim1 line_trim1 0 5f
cwire_line_trim2 line_trim2 0 10f
cwire_line_meter line_meter 0 5f
cwire_meter meter 0 5f
cwire_kick kick 0 10f
cwire_vgn2 vgn2 0 10f
cwire_ready ready 0 10f

* supplies ramp together from zero, so no run starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp_levelup vpp_levelup 0 pwl(0 0 10u {vpp})
vvpp_outpair vpp_outpair 0 pwl(0 0 10u {vpp})

* the input buffer has a VDD source of its own, so vvdd feeds the part alone
vvdd_buffer vdd_buffer 0 pwl(0 0 10u {vdd})
xbuffer input 0 0 vdd_buffer vdd_buffer in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 300u 0 300.001u {vdd})
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
rload out load 2k
cload load 0 20p
.save i(vvpp_levelup) i(vvpp_outpair) i(vvdd) i(vvddl) v(out) v(gp6)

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
  let levelup = -i(vvpp_levelup)*1e9
  let outpair = -i(vvpp_outpair)*1e9
  let ivpp = levelup + outpair
  let ivdd = -i(vvdd)*1e9
  let ivddl = -i(vvddl)*1e9
  meas tran low avg ivpp from=200u to=300u
  meas tran high avg ivpp from=500u to=600u
  meas tran levelup_low avg levelup from=200u to=300u
  meas tran levelup_high avg levelup from=500u to=600u
  meas tran outpair_low avg outpair from=200u to=300u
  meas tran outpair_high avg outpair from=500u to=600u
  meas tran vdd_low avg ivdd from=200u to=300u
  meas tran vdd_high avg ivdd from=500u to=600u
  meas tran vddl_low avg ivddl from=200u to=300u
  meas tran vddl_high avg ivddl from=500u to=600u
  echo "ivpp_low_code$c = $&low"
  echo "ivpp_high_code$c = $&high"
  echo "share_outpair_low_code$c = $&outpair_low"
  echo "share_levelup_low_code$c = $&levelup_low"
  echo "share_outpair_high_code$c = $&outpair_high"
  echo "share_levelup_high_code$c = $&levelup_high"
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
