static VPP current, IN low then high, at codes 0 and 7
.include cells/weylift.spice
.param code=0
xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
* supplies ramp together from zero, so no run starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 300u 0 300.001u {vdd})
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*floor(code/4)}
rload out load 2k
cload load 0 20p
.save i(vvpp) v(out) v(xdut.gp6) v(vpp)
+ @m.xdut.xoutpair.xm6a.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xoutpair.xm6a.msky130_fd_pr__pfet_g5v0d10v5[igidl]
+ @m.xdut.xoutpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xoutpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[igidl]
+ @m.xdut.xlevelup.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xlevelup.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xlevelup.xrelease.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
set wr_singlescale
let worst_low = 0
let worst_high = 0
foreach c 0 7
  alterparam code = $c
  reset
  tran 1u 600u
  let ivpp = -i(vvpp)*1e9
  meas tran low avg ivpp from=200u to=300u
  meas tran high avg ivpp from=500u to=600u
  let m6 = 2*(abs(@m.xdut.xoutpair.xm6a.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xoutpair.xm6a.msky130_fd_pr__pfet_g5v0d10v5[igidl]))*1e9
  let m3 = (abs(@m.xdut.xoutpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[id])+abs(@m.xdut.xoutpair.xm3.msky130_fd_pr__nfet_g5v0d10v5[igidl]))*1e9
  let m5 = 16*abs(@m.xdut.xlevelup.xm5_0.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
  let m4 = (abs(@m.xdut.xlevelup.xm4.msky130_fd_pr__pfet_g5v0d10v5[id])+abs(@m.xdut.xlevelup.xrelease.msky130_fd_pr__pfet_g5v0d10v5[id]))*1e9
  meas tran m6_low avg m6 from=200u to=300u
  meas tran m3_low avg m3 from=200u to=300u
  meas tran m5_low avg m5 from=200u to=300u
  meas tran m4_low avg m4 from=200u to=300u
  meas tran m6_high avg m6 from=500u to=600u
  meas tran m3_high avg m3 from=500u to=600u
  meas tran m5_high avg m5 from=500u to=600u
  meas tran m4_high avg m4 from=500u to=600u
  echo "ivpp_low_code$c = $&low"
  echo "ivpp_high_code$c = $&high"
  echo "share_m6_low_code$c = $&m6_low"
  echo "share_m3_low_code$c = $&m3_low"
  echo "share_m5_low_code$c = $&m5_low"
  echo "share_m4_low_code$c = $&m4_low"
  echo "share_m6_high_code$c = $&m6_high"
  echo "share_m3_high_code$c = $&m3_high"
  echo "share_m5_high_code$c = $&m5_high"
  echo "share_m4_high_code$c = $&m4_high"
  if low > worst_low
    let worst_low = low
  end
  if high > worst_high
    let worst_high = high
  end
end
echo "ivpp_low_na = $&worst_low"
echo "ivpp_high_na = $&worst_high"
.endc
.end
