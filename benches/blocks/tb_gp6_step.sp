gp6 step at code 3 against supply and temperature
.include cells/weylift.spice

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vvpp vpp 0 pwl(0 0 2u {vpp})
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0)
vtrim0 trim0 0 pwl(0 0 2u {vdd})
vtrim1 trim1 0 pwl(0 0 2u {vdd})
vtrim2 trim2 0 0
rload out load 2k
cload load 0 20p

.control
save v(vpp) v(xdut.gp6) v(out) v(xdut.vgn2) v(xdut.meter) v(xdut.vgn1) v(xdut.gn3) v(xdut.hold)
tran 1n 22u
let stress = v(vpp)-v(xdut.gp6)
meas tran step_first find stress at=7u
meas tran step_second find stress at=17u
meas tran peak_first max stress from=5u to=7u
meas tran peak_second max stress from=15u to=17u
meas tran back_first find stress at=12u
meas tran back_second find stress at=22u
meas tran vgn2_up when v(xdut.vgn2)=2.5 rise=2
meas tran vgn2_down when v(xdut.vgn2)=2.5 fall=2
let gp6_step_v = step_second
let gp6_step_repeat_v = abs(step_second - step_first)
let gp6_peak_v = max(peak_first, peak_second)
let gp6_overshoot_v = gp6_peak_v - gp6_step_v
let gp6_return_v = max(back_first, back_second)
let vgn2_width_ns = (vgn2_down - vgn2_up)*1e9

* M3, M1 and the hold switch have their sources on VSS, so their gate-source voltage is the gate line itself
meas tran gn3_top max v(xdut.gn3) from=2u to=22u
meas tran vgn1_top max v(xdut.vgn1) from=2u to=22u
meas tran hold_top max v(xdut.hold) from=2u to=22u
let rated_gate_max_v = max(gn3_top, max(vgn1_top, hold_top))
echo "gp6_step_v = $&gp6_step_v"
echo "gp6_step_repeat_v = $&gp6_step_repeat_v"
echo "gp6_peak_v = $&gp6_peak_v"
echo "gp6_overshoot_v = $&gp6_overshoot_v"
echo "gp6_return_v = $&gp6_return_v"
echo "vgn2_width_ns = $&vgn2_width_ns"
echo "rated_gate_max_v = $&rated_gate_max_v"
.endc
.end
