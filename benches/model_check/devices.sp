model fit, output pair devices from dc sweeps
.param drive=0 gate=0

vvpp vpp 0 {vpp}

* M6 at 1 mA, gp6 at VPP less drive
vtriode_gate vpp triode_gp6 {drive}
xtriode triode_gp6 0 triode_out vpp 0 weylift_outpair
itriode triode_out 0 1m

* M6 and M3 with OUT at VPP/2
vsaturated_gate vpp saturated_gp6 {drive}
vsaturated_gn3 saturated_gn3 0 {gate}
vsaturated_out saturated_out 0 {vpp/2}
xsaturated saturated_gp6 saturated_gn3 saturated_out vpp 0 weylift_outpair

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
dc vtriode_gate 2 5 0.05
wrdata devices_triode.txt v(triode_out) v(vpp)
dc vsaturated_gate 0.5 5 0.05
wrdata devices_m6.txt i(vsaturated_out)
dc vsaturated_gn3 0 5.5 0.05
wrdata devices_m3.txt i(vsaturated_out)
.endc
.end
