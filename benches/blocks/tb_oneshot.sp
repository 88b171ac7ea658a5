one-shot pulse widths, order, meter and idle current, driving the level-up stage

vvddl vddl 0 {vddl}
vdut_supply vddl vddl_dut 0
vvdd vdd 0 {vdd}
vdut_vdd vdd vdd_dut 0
vvpp vpp 0 {vpp}


* pon drive
* The 12 ns high pulse ends while VGN2 is high (vgn2_cut_ok) and gives vgn2_end_ns. The last two levels last 3 us because subthreshold tails take microseconds to settle.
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

* trim enables for code 3, as the trim translators hold them
vtrimh0 trimh0_source 0 {vddl}
vtrimh1 trimh1_source 0 {vddl}
rtrimh0 trimh0_source trimh0 1k
rtrimh1 trimh1_source trimh1 1k
rtrimh2 0 trimh2 1k

xdut pon trimh0 trimh1 trimh2 meter vgn1 vgn2 kick hold line_base line_trim0 line_trim1 line_trim2 line_meter vdd_dut vddl_dut 0 weylift_oneshot

* real load, the level-up stage with the output pair and the valve
xlevelup vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 line_meter meter gp6 vpp vddl 0 weylift_levelup
xoutpair gp6 0 out vpp 0 weylift_outpair
rload out load 2k
cload load 0 20p

.control
set num_threads=1
save v(pon) v(vgn1) v(vgn2) v(hold) v(vddl) v(vpp) v(gp6) v(meter) v(kick) v(line_base) v(line_meter) v(xdut.trip) i(vdut_supply) i(vdut_vdd)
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
* VGN1 is pulled up from a follower a threshold below VDDL, so its bands are taken from its own top
meas tran vgn1_top max v(vgn1) from=0 to=500n
let vgn1_low = vgn1_top/10
let vgn1_high = vgn1_top*9/10
meas tran vgn1_rise_10 when v(vgn1)=$&vgn1_low rise=1
meas tran vgn1_rise_90 when v(vgn1)=$&vgn1_high rise=1
meas tran vgn1_fall_90 when v(vgn1)=$&vgn1_high fall=1
meas tran vgn1_fall_10 when v(vgn1)=$&vgn1_low fall=1
meas tran vgn2_rise_10 when v(vgn2)=$&low rise=1
meas tran vgn2_rise_90 when v(vgn2)=$&high rise=1
meas tran vgn2_fall_90 when v(vgn2)=$&high fall=1
meas tran vgn2_fall_10 when v(vgn2)=$&low fall=1
let vgn1_rise_ns = (vgn1_rise_90 - vgn1_rise_10)*1e9
let vgn1_fall_ns = (vgn1_fall_10 - vgn1_fall_90)*1e9
let vgn2_rise_ns = (vgn2_rise_90 - vgn2_rise_10)*1e9
let vgn2_fall_ns = (vgn2_fall_10 - vgn2_fall_90)*1e9

* meter
* The replica unit takes the meter from VDDL to the trip, so the swing times the meter capacitor is the charge that each enabled unit removes from gp6.
meas tran meter_start find v(meter) at=$&vgn2_up
meas tran trip_time when v(xdut.trip)=$&half rise=1
meas tran meter_trip find v(meter) at=$&trip_time
let meter_swing_v = meter_start - meter_trip
let trip_to_end_ns = (vgn2_down - trip_time)*1e9
meas tran gp6_start find v(gp6) at=$&vgn2_up
meas tran gp6_end find v(gp6) at=500n
meas tran vpp_level find v(vpp) at=500n
let gp6_step_v = vpp_level - gp6_end
let gp6_start_v = vpp_level - gp6_start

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
meas tran vgn2_at_cut find v(vgn2) at=$&edge9
meas tran vgn2_cut when v(vgn2)=$&half fall=1 td=$&edge8
let vgn2_end_ns = (vgn2_cut - edge9)*1e9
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
meas tran idle_vdd_high avg i(vdut_vdd) from=4100n to=5100n
meas tran idle_vdd_low avg i(vdut_vdd) from=7100n to=8100n
let vdd_idle_na = max(abs(idle_vdd_high), abs(idle_vdd_low))*1e9

echo tau1_rise_ns = $&tau1_rise_ns
echo tau1_fall_ns = $&tau1_fall_ns
echo vgn1_width_ns = $&vgn1_width_ns
echo t7_ns = $&t7_ns
echo gap_ns = $&gap_ns
echo tau2_ns = $&tau2_ns
echo gp6_step_v = $&gp6_step_v
echo gp6_start_v = $&gp6_start_v
echo meter_trip_v = $&meter_trip
echo meter_swing_v = $&meter_swing_v
echo trip_to_end_ns = $&trip_to_end_ns
echo overlap_ns = $&overlap_ns
echo vgn2_end_ns = $&vgn2_end_ns
echo vgn2_cut_ok = $&vgn2_cut_ok
echo min_tau1_ns = $&min_tau1_ns
echo vgn1_dip_v = $&vgn1_dip_v
echo vgn2_on_fall = $&vgn2_on_fall
echo vgn2_low_max_v = $&vgn2_low_max
echo vgn_again_v = $&vgn_again_v
echo vgn1_top_v = $&vgn1_top
echo vgn1_rise_ns = $&vgn1_rise_ns
echo vgn1_fall_ns = $&vgn1_fall_ns
echo vgn2_rise_ns = $&vgn2_rise_ns
echo vgn2_fall_ns = $&vgn2_fall_ns
echo hold_fall_ns = $&hold_fall_ns
echo hold_rise_ns = $&hold_rise_ns
echo idle_high_na = $&idle_high_na
echo idle_low_na = $&idle_low_na
echo vddl_idle_na = $&vddl_idle_na
echo vdd_idle_na = $&vdd_idle_na
.endc

.end
