rising delay of a second channel against its offset from the first, two channels of weylift4 at code 3
.include cells/weylift4.spice
.param offset=0
.param code=3

xdut in0 in1 0 0 code_bit0 code_bit1 code_bit2 code_bit0 code_bit1 code_bit2 0 0 0 0 0 0
+ out0 out1 out2 out3 vdd vddl vpp 0 weylift4
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vvpp vpp 0 pwl(0 0 2u {vpp})
vcode_bit0 code_bit0 0 pwl(0 0 2u {vdd*(code-2*floor(code/2))})
vcode_bit1 code_bit1 0 pwl(0 0 2u {vdd*(floor(code/2)-2*floor(code/4))})
vcode_bit2 code_bit2 0 pwl(0 0 2u {vdd*floor(code/4)})

* inputs through the kit buffer, the second one offset ns after the first
xbuffer0 input0 0 0 vdd vdd in0 sky130_fd_sc_hd__buf_2
xbuffer1 input1 0 0 vdd vdd in1 sky130_fd_sc_hd__buf_2
vinput0 input0 0 pwl(0 0 5u 0 5.001u {vdd})
vinput1 input1 0 pwl(0 0 {5u+offset*1n} 0 {5.001u+offset*1n} {vdd})

* loads
rload0 out0 load0 2k
cload0 load0 0 20p
rload1 out1 load1 2k
cload1 load1 0 20p
rload2 out2 load2 2k
cload2 load2 0 20p
rload3 out3 load3 2k
cload3 load3 0 20p

.control
save v(in0) v(in1) v(out0) v(out1) v(vdd) v(vddl) v(vpp) v(xdut.vgn2) v(xdut.gp6_1)
tran 1n 5.4u
meas tran vdd_level find v(vdd) at=4u
meas tran vddl_level find v(vddl) at=4u
meas tran vpp_level find v(vpp) at=4u
let half_vdd = vdd_level/2
let half_vddl = vddl_level/2
let half_vpp = vpp_level/2
meas tran in0_up when v(in0)=half_vdd rise=1
meas tran in1_up when v(in1)=half_vdd rise=1
meas tran out0_up when v(out0)=half_vpp rise=1
meas tran out1_up when v(out1)=half_vpp rise=1
meas tran vgn2_first when v(xdut.vgn2)=half_vddl rise=1
meas tran vgn2_first_end when v(xdut.vgn2)=half_vddl fall=1
meas tran left when v(xdut.gp6_1)=v(vpp)-1 fall=1
let first_ns = (out0_up - in0_up)*1e9
let second_ns = (out1_up - in1_up)*1e9
let offset_ns = (in1_up - in0_up)*1e9
let vgn2_start_ns = (vgn2_first - in0_up)*1e9
let vgn2_end_ns = (vgn2_first_end - in0_up)*1e9
* the second channel's gp6 leaves VPP in the first VGN2 or waits for the next
let served_second = 1 + (left gt vgn2_first_end)
echo "tpd_rise_first_ns = $&first_ns"
echo "tpd_rise_second_ns = $&second_ns"
echo "offset_ns = $&offset_ns"
echo "vgn2_start_ns = $&vgn2_start_ns"
echo "vgn2_end_ns = $&vgn2_end_ns"
echo "served_by_vgn2 = $&served_second"
.endc
.end
