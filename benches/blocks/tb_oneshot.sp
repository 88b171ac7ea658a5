one-shot pulse widths, order, charge and idle current

vvddl vddl 0 {vddl}
vdut_supply vddl vddl_dut 0
vgp6 gp6 0 4

* pon drive
* The 8 ns high pulse ends while VGN2 is high (vgn2_cut_ok) and gives vgn2_end_ns. The last two levels last 3 us because subthreshold tails take microseconds to settle.
vpon pon_source 0 pwl(
+ 0n 0 20n 0 20.2n {vddl}
+ 520n {vddl} 520.2n 0
+ 700n 0 700.2n {vddl} 701n {vddl} 701.2n 0
+ 900n 0 900.2n {vddl} 903n {vddl} 903.2n 0
+ 1100n 0 1100.2n {vddl} 1106n {vddl} 1106.2n 0
+ 1300n 0 1300.2n {vddl} 1308n {vddl} 1308.2n 0
+ 1500n 0 1500.2n {vddl} 1512n {vddl} 1512.2n 0
+ 1700n 0 1700.2n {vddl}
+ 1900n {vddl} 1900.2n 0 1906n 0 1906.2n {vddl}
+ 2100n {vddl} 2100.2n 0 2112n 0 2112.2n {vddl}
+ 5100n {vddl} 5100.2n 0 )
rpon pon_source pon 1k

xdut pon vgn1 vgn2 hold vddl_dut 0 weylift_oneshot

* vgn1 load
xvgn1_load 0 vgn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvgn1_load vgn1 0 20f

* vgn2 load, one real unit leg and 17 switch gates
xlimit1 gp6 vddl mid1 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlimit2 mid1 vddl mid2 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswitch mid2 vgn2 leg_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vleg leg_source 0 0
xgate1 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate2 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate3 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate4 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate5 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate6 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate7 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate8 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate9 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate10 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate11 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate12 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate13 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate14 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate15 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate16 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgate17 0 vgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
cvgn2_load vgn2 0 50f

* hold load
xhold_load 0 hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
chold_load hold 0 10f

.control
set num_threads=1
save v(pon) v(vgn1) v(vgn2) v(hold) v(vddl) i(vdut_supply) i(vleg) i(vgp6)
tran 10p 8100n 0 100p

meas tran supply find v(vddl) at=1n
let half = supply/2
let low = supply/10
let high = supply*9/10

* normal edges
meas tran pon_rise when v(pon)=$&half rise=1
meas tran vgn1_up when v(vgn1)=$&half rise=1
meas tran vgn1_down when v(vgn1)=$&half fall=1
meas tran vgn2_up when v(vgn2)=$&half rise=1
meas tran vgn2_down when v(vgn2)=$&half fall=1
meas tran pon_fall when v(pon)=$&half fall=1
meas tran vgn1_down_fall when v(vgn1)=$&half fall=1 td=$&pon_fall
meas tran hold_down when v(hold)=$&half fall=1
meas tran hold_up when v(hold)=$&half rise=1 td=$&pon_fall
let vgn1_down_late = vgn1_down + 1e-9
let vgn2_down_late = vgn2_down + 1e-9
let tau1_rise_ns = (vgn1_down - pon_rise)*1e9
let tau1_fall_ns = (vgn1_down_fall - pon_fall)*1e9
let t7_ns = (vgn2_up - pon_rise)*1e9
let gap_ns = (vgn2_up - vgn1_down)*1e9
let tau2_ns = (vgn2_down - vgn2_up)*1e9
let vgn1_width_ns = (vgn1_down - vgn1_up)*1e9
let hold_fall_ns = (hold_down - pon_rise)*1e9
let hold_rise_ns = (hold_up - pon_fall)*1e9

* edge times into the loads
meas tran vgn1_rise_10 when v(vgn1)=$&low rise=1
meas tran vgn1_rise_90 when v(vgn1)=$&high rise=1
meas tran vgn1_fall_90 when v(vgn1)=$&high fall=1
meas tran vgn1_fall_10 when v(vgn1)=$&low fall=1
meas tran vgn2_rise_10 when v(vgn2)=$&low rise=1
meas tran vgn2_rise_90 when v(vgn2)=$&high rise=1
meas tran vgn2_fall_90 when v(vgn2)=$&high fall=1
meas tran vgn2_fall_10 when v(vgn2)=$&low fall=1
let vgn1_rise_ns = (vgn1_rise_90 - vgn1_rise_10)*1e9
let vgn1_fall_ns = (vgn1_fall_10 - vgn1_fall_90)*1e9
let vgn2_rise_ns = (vgn2_rise_90 - vgn2_rise_10)*1e9
let vgn2_fall_ns = (vgn2_fall_10 - vgn2_fall_90)*1e9

* charge through the unit leg
* The leg's drain current is negative for the first few ns while its long channels fill, so the charge is taken at its switch. That is what gp6 loses once the inner nodes have recharged.
meas tran leg_switch integ i(vleg) from=20n to=60n
meas tran leg_drain_pulse integ i(vgp6) from=$&vgn2_up to=$&vgn2_down
meas tran leg_drain_long integ i(vgp6) from=20n to=515n
let unit_charge_pc = leg_switch*1e12
let unit_charge_drain_pulse_pc = -leg_drain_pulse*1e12
let unit_charge_drain_long_pc = -leg_drain_long*1e12

* overlap of vgn1 and vgn2
let both = (v(vgn1) gt half) and (v(vgn2) gt half)
meas tran overlap integ both from=0 to=8100n
let overlap_ns = overlap*1e9

* each pon edge holds vgn1 for tau1
meas tran edge0 when v(pon)=$&half rise=1 td=690n
meas tran edge1 when v(pon)=$&half fall=1 td=690n
meas tran edge2 when v(pon)=$&half rise=1 td=890n
meas tran edge3 when v(pon)=$&half fall=1 td=890n
meas tran edge4 when v(pon)=$&half rise=1 td=1090n
meas tran edge5 when v(pon)=$&half fall=1 td=1090n
meas tran edge6 when v(pon)=$&half rise=1 td=1290n
meas tran edge7 when v(pon)=$&half fall=1 td=1290n
meas tran edge8 when v(pon)=$&half rise=1 td=1490n
meas tran edge9 when v(pon)=$&half fall=1 td=1490n
meas tran edge10 when v(pon)=$&half fall=1 td=1890n
meas tran edge11 when v(pon)=$&half rise=1 td=1890n
meas tran edge12 when v(pon)=$&half fall=1 td=2090n
meas tran edge13 when v(pon)=$&half rise=1 td=2090n
meas tran edge14 when v(pon)=$&half rise=1 td=1690n
meas tran edge15 when v(pon)=$&half fall=1 td=5090n
meas tran after0 when v(vgn1)=$&half fall=1 td=$&edge0
meas tran after1 when v(vgn1)=$&half fall=1 td=$&edge1
meas tran after2 when v(vgn1)=$&half fall=1 td=$&edge2
meas tran after3 when v(vgn1)=$&half fall=1 td=$&edge3
meas tran after4 when v(vgn1)=$&half fall=1 td=$&edge4
meas tran after5 when v(vgn1)=$&half fall=1 td=$&edge5
meas tran after6 when v(vgn1)=$&half fall=1 td=$&edge6
meas tran after7 when v(vgn1)=$&half fall=1 td=$&edge7
meas tran after8 when v(vgn1)=$&half fall=1 td=$&edge8
meas tran after9 when v(vgn1)=$&half fall=1 td=$&edge9
meas tran after10 when v(vgn1)=$&half fall=1 td=$&edge10
meas tran after11 when v(vgn1)=$&half fall=1 td=$&edge11
meas tran after12 when v(vgn1)=$&half fall=1 td=$&edge12
meas tran after13 when v(vgn1)=$&half fall=1 td=$&edge13
meas tran after14 when v(vgn1)=$&half fall=1 td=$&edge14
meas tran after15 when v(vgn1)=$&half fall=1 td=$&edge15
let min_tau1 = after0 - edge0
let min_tau1 = min(min_tau1, after1 - edge1)
let min_tau1 = min(min_tau1, after2 - edge2)
let min_tau1 = min(min_tau1, after3 - edge3)
let min_tau1 = min(min_tau1, after4 - edge4)
let min_tau1 = min(min_tau1, after5 - edge5)
let min_tau1 = min(min_tau1, after6 - edge6)
let min_tau1 = min(min_tau1, after7 - edge7)
let min_tau1 = min(min_tau1, after8 - edge8)
let min_tau1 = min(min_tau1, after9 - edge9)
let min_tau1 = min(min_tau1, after10 - edge10)
let min_tau1 = min(min_tau1, after11 - edge11)
let min_tau1 = min(min_tau1, after12 - edge12)
let min_tau1 = min(min_tau1, after13 - edge13)
let min_tau1 = min(min_tau1, after14 - edge14)
let min_tau1 = min(min_tau1, after15 - edge15)
let min_tau1_ns = min_tau1*1e9

* no dip in vgn1 when pon falls during the rising pulse
let dip1_end = edge1 + 2e-9
let dip3_end = edge3 + 2e-9
meas tran dip1 min v(vgn1) from=$&edge1 to=$&dip1_end
meas tran dip3 min v(vgn1) from=$&edge3 to=$&dip3_end
let vgn1_dip_v = min(dip1, dip3)

* vgn2 cut short by pon falling during it
meas tran vgn2_at_cut find v(vgn2) at=$&edge7
meas tran vgn2_cut when v(vgn2)=$&half fall=1 td=$&edge6
let vgn2_end_ns = (vgn2_cut - edge7)*1e9
let vgn2_cut_ok = vgn2_at_cut gt half

* one pulse of each per rising edge
meas tran vgn1_again max v(vgn1) from=$&vgn1_down_late to=519n
meas tran vgn2_again max v(vgn2) from=$&vgn2_down_late to=519n
let vgn_again_v = max(vgn1_again, vgn2_again)

* vgn2 must stay low while pon is low
meas tran low0 max v(vgn2) from=521n to=690n
meas tran low1 max v(vgn2) from=702n to=890n
meas tran low2 max v(vgn2) from=904n to=1090n
meas tran low3 max v(vgn2) from=1107n to=1290n
meas tran low4 max v(vgn2) from=1310n to=1490n
meas tran low5 max v(vgn2) from=1513n to=1690n
meas tran low6 max v(vgn2) from=1901n to=1906n
meas tran low7 max v(vgn2) from=2101n to=2112n
meas tran low8 max v(vgn2) from=5101n to=8100n
let vgn2_low_max = max(low0, low1)
let vgn2_low_max = max(vgn2_low_max, low2)
let vgn2_low_max = max(vgn2_low_max, low3)
let vgn2_low_max = max(vgn2_low_max, low4)
let vgn2_low_max = max(vgn2_low_max, low5)
let vgn2_low_max = max(vgn2_low_max, low6)
let vgn2_low_max = max(vgn2_low_max, low7)
let vgn2_low_max = max(vgn2_low_max, low8)
let vgn2_on_fall = vgn2_low_max gt half

* settled supply current
meas tran idle_high avg i(vdut_supply) from=4100n to=5100n
meas tran idle_low avg i(vdut_supply) from=7100n to=8100n
let idle_high_na = abs(idle_high)*1e9
let idle_low_na = abs(idle_low)*1e9
let vddl_idle_na = max(idle_high_na, idle_low_na)

echo tau1_rise_ns = $&tau1_rise_ns
echo tau1_fall_ns = $&tau1_fall_ns
echo vgn1_width_ns = $&vgn1_width_ns
echo t7_ns = $&t7_ns
echo gap_ns = $&gap_ns
echo tau2_ns = $&tau2_ns
echo overlap_ns = $&overlap_ns
echo vgn2_end_ns = $&vgn2_end_ns
echo vgn2_cut_ok = $&vgn2_cut_ok
echo unit_charge_pc = $&unit_charge_pc
echo unit_charge_drain_pulse_pc = $&unit_charge_drain_pulse_pc
echo unit_charge_drain_long_pc = $&unit_charge_drain_long_pc
echo min_tau1_ns = $&min_tau1_ns
echo vgn1_dip_v = $&vgn1_dip_v
echo vgn2_on_fall = $&vgn2_on_fall
echo vgn2_low_max_v = $&vgn2_low_max
echo vgn_again_v = $&vgn_again_v
echo vgn1_rise_ns = $&vgn1_rise_ns
echo vgn1_fall_ns = $&vgn1_fall_ns
echo vgn2_rise_ns = $&vgn2_rise_ns
echo vgn2_fall_ns = $&vgn2_fall_ns
echo hold_fall_ns = $&hold_fall_ns
echo hold_rise_ns = $&hold_rise_ns
echo idle_high_na = $&idle_high_na
echo idle_low_na = $&idle_low_na
echo vddl_idle_na = $&vddl_idle_na
.endc

.end
