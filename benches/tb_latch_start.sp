supplies up and IN low with every latch that can start or pass a VGN2 forced set, at code 7
.include cells/weylift.spice
.param tripped_set=0

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvpp vpp 0 {vpp}
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
rload out load 2k
cload load 0 20p

* The operating point holds these nodes at their set level and the transient releases them at its start. The trip latch
* is forced clear in the first run, so that the forced VGN2 could run on, and set in the second.
.ic v(xdut.ready)={vddl} v(xdut.xchannel.grant)={vddl} v(xdut.vgn2)={vddl} v(xdut.xpulse.tripped)={tripped_set*vddl}

.control
save v(vpp) v(xdut.gp6) v(out) v(xdut.vgn2) v(xdut.ready) v(xdut.xchannel.grant)
let stress_worst = 0
let out_worst = 0
let cleared = 0
foreach forced 0 1
  alterparam tripped_set = $forced
  reset
  tran 1n 2u
  let stress = v(vpp)-v(xdut.gp6)
  meas tran stress_peak max stress from=0 to=2u
  meas tran out_peak max v(out) from=0 to=2u
  meas tran ready_end find v(xdut.ready) at=2u
  meas tran grant_end find v(xdut.xchannel.grant) at=2u
  meas tran vgn2_end find v(xdut.vgn2) at=2u
  echo "tripped forced $forced: gp6 $&stress_peak V below VPP, OUT up to $&out_peak V, READY $&ready_end V, grant $&grant_end V, VGN2 $&vgn2_end V at 2 us"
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
