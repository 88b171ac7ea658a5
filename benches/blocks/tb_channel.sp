channel sequencer pulse widths, gap, ready and grant, and idle current, with the pulse generator, driving the level-up stage

vvddl vddl 0 pwl(0 0 1u {vddl})
vdut_supply vddl vddl_dut 0
vvdd vdd 0 pwl(0 0 1u {vdd})
vdut_vdd vdd vdd_dut 0
vvpp vpp 0 pwl(0 0 1u {vpp})

* pon drive
* The supplies ramp from zero with PON low. The 14 ns high pulse ends while the lines are high (line_cut_ok) and gives line_end_ns. The last two levels last 3 us because subthreshold tails take microseconds to settle.
vpon pon_source 0 pwl(
+ 0n 0 2020n 0 2020.2n {vddl}
+ 2520n {vddl} 2520.2n 0
+ 2700n 0 2700.2n {vddl} 2701n {vddl} 2701.2n 0
+ 2900n 0 2900.2n {vddl} 2903n {vddl} 2903.2n 0
+ 3100n 0 3100.2n {vddl} 3106n {vddl} 3106.2n 0
+ 3300n 0 3300.2n {vddl} 3308n {vddl} 3308.2n 0
+ 3500n 0 3500.2n {vddl} 3514n {vddl} 3514.2n 0
+ 3700n 0 3700.2n {vddl}
+ 3900n {vddl} 3900.2n 0 3906n 0 3906.2n {vddl}
+ 4100n {vddl} 4100.2n 0 4112n 0 4112.2n {vddl}
+ 7100n {vddl} 7100.2n 0 )
rpon pon_source pon 1k

* READY forced high for 2 ns at 8 us with PON low, as a latch that powers up set would hold it
iforce 0 ready pwl(0 0 8u 0 8.001u 3m 8.003u 3m 8.004u 0)

* trim enables for code 3, as the trim translators hold them
vtrimh trimh_source 0 pwl(0 0 1u {vddl})
rtrimh0 trimh_source trimh0 1k
rtrimh1 trimh_source trimh1 1k
rtrimh2 0 trimh2 1k

xdut pon trimh0 trimh1 trimh2 vgn2 ready vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 vdd_dut vddl_dut 0 weylift_channel

* real load, the pulse generator, the level-up stage with the output pair and the valve, and the top level's route estimates
xpulse ready 0 0 0 vgn2 meter line_meter vdd vddl 0 weylift_pulse
xlevelup vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 gp6 vpp vddl 0 weylift_levelup
xoutpair gp6 0 out vpp 0 weylift_outpair
rload out load 2k
cload load 0 20p
cwire_vgn1 vgn1 0 20f
cwire_lines_base line_base 0 20f
cwire_line_trim0 line_trim0 0 5f
cwire_line_trim1 line_trim1 0 5f
cwire_line_trim2 line_trim2 0 10f
cwire_line_meter line_meter 0 5f
cwire_meter meter 0 5f
cwire_kick kick 0 10f
cwire_vgn2 vgn2 0 10f
cwire_ready ready 0 10f

.control
save v(pon) v(vgn1) v(vgn2) v(ready) v(hold) v(vddl) v(vdd) v(vpp) v(gp6) v(meter) v(kick) v(line_base) v(line_trim0) v(xpulse.tripped) i(vdut_supply) i(vdut_vdd)
tran 10p 10.1u 1.9u 100p

meas tran supply find v(vddl) at=2u
meas tran logic find v(vdd) at=2u
let half = supply/2
let low = supply/10
let high = supply*9/10
let line_half = logic/2
let line_low = logic/10
let line_high = logic*9/10

* normal edges
meas tran pon_rise when v(pon)=$&half rise=1 td=2u
meas tran vgn1_up when v(vgn1)=$&half rise=1 td=2u
meas tran vgn1_down when v(vgn1)=$&half fall=1 td=2u
meas tran vgn2_up when v(vgn2)=$&half rise=1 td=2u
meas tran vgn2_down when v(vgn2)=$&half fall=1 td=2u
meas tran line_up when v(line_base)=$&line_half rise=1 td=2u
meas tran line_down when v(line_base)=$&line_half fall=1 td=2u
meas tran pon_fall when v(pon)=$&half fall=1 td=2u
meas tran vgn1_down_fall when v(vgn1)=$&half fall=1 td=$&pon_fall
meas tran hold_down when v(hold)=$&half fall=1 td=2u
meas tran hold_up when v(hold)=$&half rise=1 td=$&pon_fall
let vgn1_down_late = vgn1_down + 1e-9
let vgn2_down_late = vgn2_down + 1e-9
let tau1_rise_ns = (vgn1_down - pon_rise)*1e9
let tau1_fall_ns = (vgn1_down_fall - pon_fall)*1e9
let t7_ns = (vgn2_up - pon_rise)*1e9
let gap_ns = (vgn2_up - vgn1_down)*1e9
let gap_line_ns = (line_up - vgn1_down)*1e9
let tau2_ns = (vgn2_down - vgn2_up)*1e9
let line_width_ns = (line_down - line_up)*1e9
let vgn1_width_ns = (vgn1_down - vgn1_up)*1e9
let hold_fall_ns = (hold_down - pon_rise)*1e9
let hold_rise_ns = (hold_up - pon_fall)*1e9

* ready set at the end of the gap and cleared by the grant
meas tran ready_up when v(ready)=$&half rise=1 td=2u
meas tran ready_down when v(ready)=$&half fall=1 td=2u
let ready_set_ns = (ready_up - pon_rise)*1e9
let ready_gap_ns = (ready_up - vgn1_down)*1e9
let ready_clear_ns = (ready_down - vgn2_up)*1e9
let ready_down_late = ready_down + 1e-9
meas tran ready_again max v(ready) from=$&ready_down_late to=2519n
let ready_served_v = ready_again

* edge times into the loads
* VGN1 is pulled up from a follower a threshold below VDDL, so its bands are taken from its own top
meas tran vgn1_top max v(vgn1) from=2u to=2500n
let vgn1_low = vgn1_top/10
let vgn1_high = vgn1_top*9/10
meas tran vgn1_rise_10 when v(vgn1)=$&vgn1_low rise=1 td=2u
meas tran vgn1_rise_90 when v(vgn1)=$&vgn1_high rise=1 td=2u
meas tran vgn1_fall_90 when v(vgn1)=$&vgn1_high fall=1 td=2u
meas tran vgn1_fall_10 when v(vgn1)=$&vgn1_low fall=1 td=2u
meas tran line_rise_10 when v(line_base)=$&line_low rise=1 td=2u
meas tran line_rise_90 when v(line_base)=$&line_high rise=1 td=2u
meas tran line_fall_90 when v(line_base)=$&line_high fall=1 td=2u
meas tran line_fall_10 when v(line_base)=$&line_low fall=1 td=2u
let vgn1_rise_ns = (vgn1_rise_90 - vgn1_rise_10)*1e9
let vgn1_fall_ns = (vgn1_fall_10 - vgn1_fall_90)*1e9
let line_rise_ns = (line_rise_90 - line_rise_10)*1e9
let line_fall_ns = (line_fall_10 - line_fall_90)*1e9

* meter and gp6
* The replica unit takes the meter from VDDL to the trip, so the swing times the meter capacitor is the charge that each enabled unit removes from gp6.
meas tran meter_start find v(meter) at=$&line_up
* the trip latch's output marks the trip, and the meter's lowest level its threshold
meas tran trip_time when v(xpulse.tripped)=$&half rise=1 td=2u
let trip_late = vgn2_down + 3e-9
meas tran meter_trip min v(meter) from=$&vgn2_up to=$&trip_late
let meter_swing_v = meter_start - meter_trip
let trip_to_end_ns = (line_down - trip_time)*1e9
meas tran gp6_start find v(gp6) at=$&line_up
meas tran gp6_end find v(gp6) at=2500n
meas tran vpp_level find v(vpp) at=2500n
let gp6_step_v = vpp_level - gp6_end
let gp6_start_v = vpp_level - gp6_start

* overlap of vgn1 and the lines
let both = (v(vgn1) gt half) and (v(line_base) gt line_half)
meas tran overlap integ both from=2u to=10.1u
let overlap_ns = overlap*1e9

* each pon edge holds vgn1 for tau1
meas tran edge0 when v(pon)=$&half rise=1 td=2690n
meas tran edge1 when v(pon)=$&half fall=1 td=2690n
meas tran edge2 when v(pon)=$&half rise=1 td=2890n
meas tran edge3 when v(pon)=$&half fall=1 td=2890n
meas tran edge4 when v(pon)=$&half rise=1 td=3090n
meas tran edge5 when v(pon)=$&half fall=1 td=3090n
meas tran edge6 when v(pon)=$&half rise=1 td=3290n
meas tran edge7 when v(pon)=$&half fall=1 td=3290n
meas tran edge8 when v(pon)=$&half rise=1 td=3490n
meas tran edge9 when v(pon)=$&half fall=1 td=3490n
meas tran edge10 when v(pon)=$&half fall=1 td=3890n
meas tran edge11 when v(pon)=$&half rise=1 td=3890n
meas tran edge12 when v(pon)=$&half fall=1 td=4090n
meas tran edge13 when v(pon)=$&half rise=1 td=4090n
meas tran edge14 when v(pon)=$&half rise=1 td=3690n
meas tran edge15 when v(pon)=$&half fall=1 td=7090n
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

* lines cut short by pon falling while they are high, while the shared VGN2 runs on
meas tran line_at_cut find v(line_base) at=$&edge9
meas tran line_cut when v(line_base)=$&line_half fall=1 td=$&edge8
meas tran vgn1_after_cut when v(vgn1)=$&half rise=1 td=$&edge9
let line_end_ns = (line_cut - edge9)*1e9
let line_cut_ok = line_at_cut gt line_half
* the falling VGN1 waits for the lines to go low
let line_before_vgn1_ns = (vgn1_after_cut - line_cut)*1e9

* one pulse of each per rising edge
meas tran vgn1_again max v(vgn1) from=$&vgn1_down_late to=2519n
meas tran vgn2_again max v(vgn2) from=$&vgn2_down_late to=2519n
let vgn_again_v = max(vgn1_again, vgn2_again)

* the lines must stay low while pon is low
meas tran low0 max v(line_base) from=2521n to=2690n
meas tran low1 max v(line_base) from=2702n to=2890n
meas tran low2 max v(line_base) from=2904n to=3090n
meas tran low3 max v(line_base) from=3107n to=3290n
meas tran low4 max v(line_base) from=3516n to=3690n
meas tran low5 max v(line_base) from=3901n to=3906n
meas tran low6 max v(line_base) from=4101n to=4112n
meas tran low7 max v(line_base) from=7101n to=10100n
let line_low_max = max(low0, low1)
let line_low_max = max(line_low_max, low2)
let line_low_max = max(line_low_max, low3)
let line_low_max = max(line_low_max, low4)
let line_low_max = max(line_low_max, low5)
let line_low_max = max(line_low_max, low6)
let line_low_max = max(line_low_max, low7)
let lines_on_fall = line_low_max gt line_half

* ready forced with pon low stays cleared, and moves neither the lines nor gp6
meas tran ready_forced max v(ready) from=8.01u to=10.1u
meas tran forced_gp6 min v(gp6) from=8u to=9u
let forced_gp6_drop_v = vpp_level - forced_gp6
meas tran ready_low0 max v(ready) from=2521n to=2690n
meas tran ready_low1 max v(ready) from=7101n to=8u
let ready_low_max_v = max(ready_low0, ready_low1)

* charge from VDDL for the rising sequence and for the falling one
meas tran charge_rise integ i(vdut_supply) from=2010n to=2510n
meas tran charge_fall integ i(vdut_supply) from=2510n to=2690n
let vddl_rise_pc = charge_rise*1e12
let vddl_fall_pc = charge_fall*1e12

* settled supply current
meas tran idle_high avg i(vdut_supply) from=6100n to=7100n
meas tran idle_low avg i(vdut_supply) from=9100n to=10100n
let idle_high_na = abs(idle_high)*1e9
let idle_low_na = abs(idle_low)*1e9
let vddl_idle_na = max(idle_high_na, idle_low_na)
meas tran idle_vdd_high avg i(vdut_vdd) from=6100n to=7100n
meas tran idle_vdd_low avg i(vdut_vdd) from=9100n to=10100n
let vdd_idle_na = max(abs(idle_vdd_high), abs(idle_vdd_low))*1e9

echo "tau1_rise_ns = $&tau1_rise_ns"
echo "tau1_fall_ns = $&tau1_fall_ns"
echo "vgn1_width_ns = $&vgn1_width_ns"
echo "t7_ns = $&t7_ns"
echo "gap_ns = $&gap_ns"
echo "gap_line_ns = $&gap_line_ns"
echo "tau2_ns = $&tau2_ns"
echo "line_width_ns = $&line_width_ns"
echo "ready_set_ns = $&ready_set_ns"
echo "ready_gap_ns = $&ready_gap_ns"
echo "ready_clear_ns = $&ready_clear_ns"
echo "ready_served_v = $&ready_served_v"
echo "ready_low_max_v = $&ready_low_max_v"
echo "ready_forced_v = $&ready_forced"
echo "forced_gp6_drop_v = $&forced_gp6_drop_v"
echo "gp6_step_v = $&gp6_step_v"
echo "gp6_start_v = $&gp6_start_v"
echo "meter_trip_v = $&meter_trip"
echo "meter_swing_v = $&meter_swing_v"
echo "trip_to_end_ns = $&trip_to_end_ns"
echo "overlap_ns = $&overlap_ns"
echo "line_end_ns = $&line_end_ns"
echo "line_cut_ok = $&line_cut_ok"
echo "line_before_vgn1_ns = $&line_before_vgn1_ns"
echo "min_tau1_ns = $&min_tau1_ns"
echo "vgn1_dip_v = $&vgn1_dip_v"
echo "lines_on_fall = $&lines_on_fall"
echo "line_low_max_v = $&line_low_max"
echo "vgn_again_v = $&vgn_again_v"
echo "vgn1_top_v = $&vgn1_top"
echo "vgn1_rise_ns = $&vgn1_rise_ns"
echo "vgn1_fall_ns = $&vgn1_fall_ns"
echo "line_rise_ns = $&line_rise_ns"
echo "line_fall_ns = $&line_fall_ns"
echo "hold_fall_ns = $&hold_fall_ns"
echo "hold_rise_ns = $&hold_rise_ns"
echo "vddl_rise_pc = $&vddl_rise_pc"
echo "vddl_fall_pc = $&vddl_fall_pc"
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"
echo "vddl_idle_na = $&vddl_idle_na"
echo "vdd_idle_na = $&vdd_idle_na"
.endc

.end
