one rising edge held high, counting the VGN2 pulses that serve it, at code 3
.include cells/weylift.spice

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvpp vpp 0 {vpp}
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 100n 0 100.1n {vdd})
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
rload out load 2k
cload load 0 20p

.control
save v(xdut.vgn2) v(xdut.ready) v(vpp) v(xdut.gp6) v(out) v(vddl)
* A generator that serves the edge again restarts about every 14 ns at tt, so 500 ns of high input shows a repeat
* many times over, while a run under the repeats stays short.
tran 1n 600n
let vgn2_wave = v(xdut.vgn2)
let vgn2_half = v(vddl)[0]/2
let count_from = 100e-9

* rising crossings after the edge
let vgn2_above = (vgn2_wave gt vgn2_half)*(time ge count_from)
let vgn2_points = length(vgn2_above)
let vgn2_rises = vgn2_above[1,vgn2_points-1] gt vgn2_above[0,vgn2_points-2]
let vgn2_count = mean(vgn2_rises)*length(vgn2_rises)
echo "grant_vgn2_count = $&vgn2_count"

meas tran ready_after max v(xdut.ready) from=200n to=600n
meas tran out_end find v(out) at=600n
echo "READY up to $&ready_after V from 200 ns, OUT $&out_end V at 600 ns"
.endc
.end
