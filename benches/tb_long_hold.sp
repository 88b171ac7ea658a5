50 ms IN-low hold then 50 ms OUT-high hold at 1 mA, at the tester's code
.include cells/weylift.spice
* ngspice puts gmin across every junction, 4 pA a drain at 4 V, which would outweigh the real leakage of gp6 below 70 C
.option gmin=1e-15
.param code=3

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* input through the kit buffer, the tester's slot from 20 to 30.6 us, then low until 50 ms and high
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 20u 0 20.001u {vdd} 30.6u {vdd} 30.601u 0 50m 0 50.000001m {vdd})

* trim code, up with VDD
vtrim0 trim0 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
vtrim1 trim1 0 pwl(0 0 10u {vdd*(floor(code/2)-2*floor(code/4))})
vtrim2 trim2 0 pwl(0 0 10u {vdd*floor(code/4)})

* load and the tester's 1 mA sink, in its slot and through the high hold
rload out load 2k
cload load 0 20p
isink out 0 pwl(0 0 20.5u 0 20.501u 1m 30.5u 1m 30.501u 0 50.001m 0 50.0011m 1m)

.save v(out) v(vpp) v(xdut.gp6) i(vvpp)

.control
tran 10u 100m
let gate_drive = v(vpp)-v(xdut.gp6)
let drop = (v(vpp)-v(out))*1000
let ivpp = -i(vvpp)*1e9
meas tran hold_low_vgs_v max gate_drive from=1m to=50m
meas tran hold_low_ivpp_na avg ivpp from=40m to=50m
meas tran hold_high_start_v find gate_drive at=50.01m
meas tran hold_high_end_v find gate_drive at=100m
meas tran hold_high_stress_v max gate_drive from=50m to=100m
meas tran hold_high_drop_start_mv find drop at=50.2m
meas tran hold_high_drop_end_mv find drop at=100m
let drift = hold_high_end_v - hold_high_start_v
echo "hold_low_vgs_v = $&hold_low_vgs_v"
echo "hold_low_ivpp_na = $&hold_low_ivpp_na"
echo "hold_high_start_v = $&hold_high_start_v"
echo "hold_high_end_v = $&hold_high_end_v"
echo "hold_high_stress_v = $&hold_high_stress_v"
echo "hold_high_drop_start_mv = $&hold_high_drop_start_mv"
echo "hold_high_drop_end_mv = $&hold_high_drop_end_mv"
echo "hold_high_drift_v = $&drift"
.endc
.end
