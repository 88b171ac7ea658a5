supplies up and every IN low with every latch that can start or pass a VGN2 forced set, at code 7
.include cells/weylift4.spice
.param tripped_set=0

xdut in0 in1 in2 in3 code code code code code code code code code code code code
+ out0 out1 out2 out3 vdd vddl vpp 0 weylift4
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvpp vpp 0 {vpp}
xbuffer0 input 0 0 vdd vdd in0 sky130_fd_sc_hd__buf_2
xbuffer1 input 0 0 vdd vdd in1 sky130_fd_sc_hd__buf_2
xbuffer2 input 0 0 vdd vdd in2 sky130_fd_sc_hd__buf_2
xbuffer3 input 0 0 vdd vdd in3 sky130_fd_sc_hd__buf_2
vinput input 0 0
vcode code 0 {vdd}
rload0 out0 load0 2k
cload0 load0 0 20p
rload1 out1 load1 2k
cload1 load1 0 20p
rload2 out2 load2 2k
cload2 load2 0 20p
rload3 out3 load3 2k
cload3 load3 0 20p

* The operating point holds these nodes at their set level and the transient releases them at its start. The trip latch
* is forced clear in the first run, so that the forced VGN2 could run on, and set in the second.
.ic v(xdut.ready_0)={vddl} v(xdut.xchannel0.grant)={vddl} v(xdut.ready_1)={vddl} v(xdut.xchannel1.grant)={vddl} v(xdut.ready_2)={vddl} v(xdut.xchannel2.grant)={vddl} v(xdut.ready_3)={vddl} v(xdut.xchannel3.grant)={vddl}
+ v(xdut.vgn2)={vddl} v(xdut.xpulse.tripped)={tripped_set*vddl}

.control
save v(vpp) v(xdut.vgn2) v(xdut.gp6_0) v(out0) v(xdut.ready_0) v(xdut.xchannel0.grant) v(xdut.gp6_1) v(out1) v(xdut.ready_1) v(xdut.xchannel1.grant) v(xdut.gp6_2) v(out2) v(xdut.ready_2) v(xdut.xchannel2.grant) v(xdut.gp6_3) v(out3) v(xdut.ready_3) v(xdut.xchannel3.grant)
let stress_worst = 0
let out_worst = 0
let cleared = 0
foreach forced 0 1
  alterparam tripped_set = $forced
  reset
  tran 1n 2u
  let stress_peak = 0
  let out_peak = 0
  let ready_end = 0
  let grant_end = 0
  let stress = v(vpp)-v(xdut.gp6_0)
  meas tran channel_stress max stress from=0 to=2u
  meas tran channel_out max v(out0) from=0 to=2u
  meas tran channel_ready find v(xdut.ready_0) at=2u
  meas tran channel_grant find v(xdut.xchannel0.grant) at=2u
  let stress_peak = max(stress_peak, channel_stress)
  let out_peak = max(out_peak, channel_out)
  let ready_end = max(ready_end, channel_ready)
  let grant_end = max(grant_end, channel_grant)
  let stress = v(vpp)-v(xdut.gp6_1)
  meas tran channel_stress max stress from=0 to=2u
  meas tran channel_out max v(out1) from=0 to=2u
  meas tran channel_ready find v(xdut.ready_1) at=2u
  meas tran channel_grant find v(xdut.xchannel1.grant) at=2u
  let stress_peak = max(stress_peak, channel_stress)
  let out_peak = max(out_peak, channel_out)
  let ready_end = max(ready_end, channel_ready)
  let grant_end = max(grant_end, channel_grant)
  let stress = v(vpp)-v(xdut.gp6_2)
  meas tran channel_stress max stress from=0 to=2u
  meas tran channel_out max v(out2) from=0 to=2u
  meas tran channel_ready find v(xdut.ready_2) at=2u
  meas tran channel_grant find v(xdut.xchannel2.grant) at=2u
  let stress_peak = max(stress_peak, channel_stress)
  let out_peak = max(out_peak, channel_out)
  let ready_end = max(ready_end, channel_ready)
  let grant_end = max(grant_end, channel_grant)
  let stress = v(vpp)-v(xdut.gp6_3)
  meas tran channel_stress max stress from=0 to=2u
  meas tran channel_out max v(out3) from=0 to=2u
  meas tran channel_ready find v(xdut.ready_3) at=2u
  meas tran channel_grant find v(xdut.xchannel3.grant) at=2u
  let stress_peak = max(stress_peak, channel_stress)
  let out_peak = max(out_peak, channel_out)
  let ready_end = max(ready_end, channel_ready)
  let grant_end = max(grant_end, channel_grant)
  meas tran vgn2_end find v(xdut.vgn2) at=2u
  echo "tripped forced $forced: gp6 $&stress_peak V below VPP, OUT up to $&out_peak V, highest READY $&ready_end V, grant $&grant_end V, VGN2 $&vgn2_end V at 2 us"
  if stress_peak > stress_worst
    let stress_worst = stress_peak
  end
  if out_peak > out_worst
    let out_worst = out_peak
  end
  if ready_end < 0.5 & grant_end < 0.5 & vgn2_end < 0.5
    let cleared = cleared + 1
  end
end
echo "latch_gp6_v = $&stress_worst"
echo "latch_out_v = $&out_worst"
echo "latch_cleared = $&cleared"
.endc
.end
