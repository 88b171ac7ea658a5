whole part for the model check, three 100 kHz cycles and a high hold at 1 mA, at the tester's code
.include cells/weylift.spice
* ngspice puts gmin across every junction, which would outweigh the leakage of gp6 in the hold
.option gmin=1e-15
.param code=3

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift

vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* input through the kit buffer, the tester's slot from 20 to 30.6 us, cycles at 40, 50 and 60 us, and the hold from 70 us
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0
+ 20u 0 20.001u {vdd} 30.6u {vdd} 30.601u 0
+ 40u 0 40.001u {vdd} 45u {vdd} 45.001u 0
+ 50u 0 50.001u {vdd} 55u {vdd} 55.001u 0
+ 60u 0 60.001u {vdd} 65u {vdd} 65.001u 0
+ 70u 0 70.001u {vdd})

vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

rload out load 2k
cload load 0 20p
isink out 0 pwl(0 0 20.5u 0 20.501u 1m 30.5u 1m 30.501u 0 70.5u 0 70.501u 1m)

.save v(in) v(out) v(vpp) v(xdut.gp6) i(vvpp)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 100n 10.07m 0 1u
wrdata part_wave.txt v(in) v(out) v(vpp) v(xdut.gp6) i(vvpp)
.endc
.end
