diag
.include cells/weylift.spice
.option reltol=1e-4
xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vvpp vpp 0 pwl(0 0 2u {vpp})
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0)
vtrim0 trim0 0 pwl(0 0 2u {vdd})
vtrim1 trim1 0 pwl(0 0 2u {vdd})
vtrim2 trim2 0 0
rload out load 2k
cload load 0 20p
.control
save v(vpp) v(xdut.gp6) v(out) v(xdut.vgn2) v(xdut.meter) v(xdut.vgn1) v(xdut.xlevelup.gp4) v(xdut.line_base) v(xdut.line_meter) v(xdut.xlevelup.leg_base0) v(xdut.xlevelup.leg_meter) v(xdut.kick) v(xdut.gn3) i(vvpp)
tran 0.02n 5.2u 4.99u
wrdata diag_out.txt v(vpp) v(xdut.gp6) v(out) v(xdut.vgn2) v(xdut.meter) v(xdut.vgn1) v(xdut.xlevelup.gp4) v(xdut.line_base) v(xdut.line_meter) v(xdut.xlevelup.leg_base0) v(xdut.xlevelup.leg_meter) v(xdut.kick) v(xdut.gn3) i(vvpp)
.endc
.end
