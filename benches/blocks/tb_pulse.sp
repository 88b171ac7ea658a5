pulse generator, VGN2 width, meter reset and grant margin, serving two channels that drive their level-up stages

* supplies ramp together from zero with both PON low, so no latch starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})
vdut_supply vddl vddl_dut 0
vvpp vpp 0 pwl(0 0 1u {vpp})

* pon drives
* 1.5 us, both together, so that every measured sequence has one before it. 2 us, channel 0 alone. 2.4 us, channel 1 3 ns after channel 0, after its grant window, so it waits for a second VGN2.
* 2.8 us, both together. 3.2 us, both together and channel 1 falls 13 ns later, inside the shared VGN2.
vpon0 pon0_source 0 pwl(0 0
+ 1.5u 0 1.5002u {vddl} 1.8u {vddl} 1.8002u 0
+ 2u 0 2.0002u {vddl} 2.3u {vddl} 2.3002u 0
+ 2.4u 0 2.4002u {vddl} 2.7u {vddl} 2.7002u 0
+ 2.8u 0 2.8002u {vddl} 3.1u {vddl} 3.1002u 0
+ 3.2u 0 3.2002u {vddl} 3.5u {vddl} 3.5002u 0)
vpon1 pon1_source 0 pwl(0 0
+ 1.5u 0 1.5002u {vddl} 1.8u {vddl} 1.8002u 0
+ 2.403u 0 2.4032u {vddl} 2.7u {vddl} 2.7002u 0
+ 2.8u 0 2.8002u {vddl} 3.1u {vddl} 3.1002u 0
+ 3.2u 0 3.2002u {vddl} 3.213u {vddl} 3.2132u 0)
rpon0 pon0_source pon0 1k
rpon1 pon1_source pon1 1k

* VGN2 forced high for 2 ns at 3.6 us with both PON low, as a latch that powers up set would start it
iforce 0 vgn2 pwl(0 0 3.6u 0 3.601u 6m 3.603u 6m 3.604u 0)

* trim enables for code 3, as the trim translators hold them
vtrimh trimh_source 0 pwl(0 0 1u {vddl})
rtrimh0_0 trimh_source trimh0_0 1k
rtrimh1_0 trimh_source trimh1_0 1k
rtrimh0_1 trimh_source trimh0_1 1k
rtrimh1_1 trimh_source trimh1_1 1k

xdut ready0 ready1 0 0 vgn2 meter line_meter vdd vddl_dut 0 weylift_pulse

* two channels, each with its level-up stage and output pair, with the top level's route estimates
xchannel0 pon0 trimh0_0 trimh1_0 0 vgn2 ready0 vgn1_0 kick0 hold0 line_base0 line_trim0_0 line_trim1_0 line_trim2_0 vdd vddl 0 weylift_channel
xlevelup0 vgn1_0 kick0 hold0 line_base0 line_trim0_0 line_trim1_0 line_trim2_0 gp6_0 vpp vddl 0 weylift_levelup
xoutpair0 gp6_0 0 out0 vpp 0 weylift_outpair
rload0 out0 load0 2k
cload0 load0 0 20p
xchannel1 pon1 trimh0_1 trimh1_1 0 vgn2 ready1 vgn1_1 kick1 hold1 line_base1 line_trim0_1 line_trim1_1 line_trim2_1 vdd vddl 0 weylift_channel
xlevelup1 vgn1_1 kick1 hold1 line_base1 line_trim0_1 line_trim1_1 line_trim2_1 gp6_1 vpp vddl 0 weylift_levelup
xoutpair1 gp6_1 0 out1 vpp 0 weylift_outpair
rload1 out1 load1 2k
cload1 load1 0 20p
cwire_vgn2 vgn2 0 20f
cwire_ready0 ready0 0 20f
cwire_ready1 ready1 0 20f
cwire_line_meter line_meter 0 5f
cwire_meter meter 0 5f
cwire_lines_base0 line_base0 0 20f
cwire_line_trim0_0 line_trim0_0 0 5f
cwire_line_trim1_0 line_trim1_0 0 5f
cwire_lines_base1 line_base1 0 20f
cwire_line_trim0_1 line_trim0_1 0 5f
cwire_line_trim1_1 line_trim1_1 0 5f

.control
save v(vddl) v(vdd) v(vpp) v(pon0) v(pon1) v(ready0) v(ready1) v(vgn2) v(meter) v(line_meter) v(xdut.tripped) v(gp6_0) v(gp6_1)
save v(line_base0) v(line_trim0_0) v(line_trim1_0) v(line_base1) v(line_trim0_1) v(line_trim1_1)
save v(xchannel0.close_b) v(xchannel1.close_b) i(vdut_supply)
tran 10p 5u 1.9u 100p

meas tran supply find v(vddl) at=1.95u
meas tran logic find v(vdd) at=1.95u
let half = supply/2
let line_start = logic/10
let line_half = logic/2

* channel 0 alone
meas tran up1 when v(vgn2)=$&half rise=1 td=2u
meas tran down1 when v(vgn2)=$&half fall=1 td=2u
let vgn2_width_ns = (down1 - up1)*1e9
* the trip latch's output marks the trip, and the meter's lowest level its threshold
meas tran trip1 when v(xdut.tripped)=$&half rise=1 td=2u
meas tran meter_line1 when v(line_meter)=$&line_start rise=1 td=2u
meas tran meter_start1 find v(meter) at=$&meter_line1
let trip1_late = down1 + 3e-9
meas tran meter_trip min v(meter) from=$&up1 to=$&trip1_late
let meter_swing_v = meter_start1 - meter_trip
let meter_over_v = meter_start1 - supply
meas tran close1_0 when v(xchannel0.close_b)=$&half fall=1 td=2u
meas tran base1_0 when v(line_base0)=$&line_start rise=1 td=2u
meas tran trim1_0 when v(line_trim0_0)=$&line_start rise=1 td=2u
let margin1 = min(base1_0, trim1_0) - close1_0
* the meter line rises with the legs' lines
meas tran base_half1 when v(line_base0)=$&line_half rise=1 td=2u
meas tran trim_half1 when v(line_trim0_0)=$&line_half rise=1 td=2u
meas tran meter_half1 when v(line_meter)=$&line_half rise=1 td=2u
meas tran base_off1 when v(line_base0)=$&line_half fall=1 td=2u
meas tran trim_off1 when v(line_trim0_0)=$&line_half fall=1 td=2u
meas tran meter_off1 when v(line_meter)=$&line_half fall=1 td=2u
let line_skew_start_ns = max(abs(base_half1 - meter_half1), abs(trim_half1 - meter_half1))*1e9
let line_skew_end_ns = max(abs(base_off1 - meter_off1), abs(trim_off1 - meter_off1))*1e9
let trip_to_lines_off_ns = (max(base_off1, trim_off1) - trip1)*1e9

* channel 1 misses the window and waits for the meter's reset
meas tran up2 when v(vgn2)=$&half rise=1 td=2.4u
meas tran down2 when v(vgn2)=$&half fall=1 td=2.4u
meas tran up3 when v(vgn2)=$&half rise=1 td=$&down2
meas tran down3 when v(vgn2)=$&half fall=1 td=$&up3
let meter_reset_ns = (up3 - down2)*1e9
let vgn2_width_second_ns = (down3 - up3)*1e9
meas tran meter_line2 when v(line_meter)=$&line_start rise=1 td=2.4u
meas tran meter_line3 when v(line_meter)=$&line_start rise=1 td=$&down2
meas tran meter_start2 find v(meter) at=$&meter_line2
meas tran meter_start3 find v(meter) at=$&meter_line3
let meter_restore_mv = (meter_start2 - meter_start3)*1e3
meas tran close2_0 when v(xchannel0.close_b)=$&half fall=1 td=2.4u
meas tran base2_0 when v(line_base0)=$&line_start rise=1 td=2.4u
meas tran trim2_0 when v(line_trim0_0)=$&line_start rise=1 td=2.4u
meas tran close3_1 when v(xchannel1.close_b)=$&half fall=1 td=$&down2
meas tran base3_1 when v(line_base1)=$&line_start rise=1 td=$&down2
meas tran trim3_1 when v(line_trim0_1)=$&line_start rise=1 td=$&down2
let margin2 = min(base2_0, trim2_0) - close2_0
let margin3 = min(base3_1, trim3_1) - close3_1
meas tran ready1_up when v(ready1)=$&half rise=1 td=2.4u
let ready_after_close_ns = (ready1_up - close2_0)*1e9
* each channel's lines in its own VGN2 only
meas tran own0 max v(line_base0) from=$&up2 to=$&down2
meas tran other0 max v(line_base0) from=$&up3 to=2.699u
meas tran own1 max v(line_base1) from=$&up3 to=$&down3
meas tran other1 max v(line_base1) from=$&up2 to=$&down2
let wait_served_ok = (own0 gt line_half) * (own1 gt line_half) * (other0 lt line_start) * (other1 lt line_start)
* the waiting channel's gp6 step against the first channel's in the same event
meas tran step_first0 find v(gp6_0) at=2.65u
meas tran step_waited1 find v(gp6_1) at=2.65u
let gp6_step_waited_mv = (step_first0 - step_waited1)*1e3
let late3 = down3 + 2e-9
meas tran again2 max v(vgn2) from=$&late3 to=2.699u

* both together, one VGN2 serves both
meas tran up4 when v(vgn2)=$&half rise=1 td=2.8u
meas tran down4 when v(vgn2)=$&half fall=1 td=2.8u
meas tran both0 max v(line_base0) from=$&up4 to=$&down4
meas tran both1 max v(line_base1) from=$&up4 to=$&down4
meas tran close4_0 when v(xchannel0.close_b)=$&half fall=1 td=2.8u
meas tran close4_1 when v(xchannel1.close_b)=$&half fall=1 td=2.8u
meas tran base4_0 when v(line_base0)=$&line_start rise=1 td=2.8u
meas tran trim4_0 when v(line_trim0_0)=$&line_start rise=1 td=2.8u
meas tran base4_1 when v(line_base1)=$&line_start rise=1 td=2.8u
meas tran trim4_1 when v(line_trim0_1)=$&line_start rise=1 td=2.8u
let margin4 = min(min(base4_0, trim4_0) - close4_0, min(base4_1, trim4_1) - close4_1)
let vgn2_width_both_ns = (down4 - up4)*1e9
let late4 = down4 + 2e-9
meas tran again4 max v(vgn2) from=$&late4 to=3.099u
let both_served_ok = (both0 gt line_half) * (both1 gt line_half)
meas tran step_alone find v(gp6_0) at=2.25u
meas tran step_both0 find v(gp6_0) at=3.05u
meas tran step_both1 find v(gp6_1) at=3.05u
meas tran vpp_level find v(vpp) at=2.25u
let gp6_step_v = vpp_level - step_alone
let gp6_step_shared_mv = max(abs(step_both0 - step_first0), abs(step_both1 - step_first0))*1e3

* channel 1 falls inside the shared VGN2, channel 0 keeps its whole pulse
meas tran up5 when v(vgn2)=$&half rise=1 td=3.2u
meas tran down5 when v(vgn2)=$&half fall=1 td=3.2u
meas tran cut1 when v(pon1)=$&half fall=1 td=3.2u
meas tran at_cut find v(line_base1) at=$&cut1
meas tran cut_off when v(line_base1)=$&line_half fall=1 td=3.2u
let line_cut_ns = (cut_off - cut1)*1e9
let cut_inside_ok = (at_cut gt line_half) * (cut1 lt down5)
meas tran step_cut0 find v(gp6_0) at=3.45u
let gp6_step_cut_mv = abs(step_cut0 - step_first0)*1e3
let gp6_step_first_mv = abs(step_alone - step_first0)*1e3
let vgn2_width_cut_ns = (down5 - up5)*1e9

* VGN2 forced with both PON low
meas tran forced_lines0 max v(line_base0) from=3.6u to=3.9u
meas tran forced_lines1 max v(line_base1) from=3.6u to=3.9u
let forced_lines_v = max(forced_lines0, forced_lines1)
meas tran forced_gp6_0 min v(gp6_0) from=3.6u to=4u
meas tran forced_gp6_1 min v(gp6_1) from=3.6u to=4u
let forced_gp6_drop_v = vpp_level - min(forced_gp6_0, forced_gp6_1)
meas tran forced_end when v(vgn2)=$&half fall=1 td=3.6u
let forced_vgn2_ns = (forced_end - 3.6e-6)*1e9
meas tran forced_again max v(vgn2) from=3.8u to=5u

* VGN2 low whenever no channel is ready
meas tran idle0 max v(vgn2) from=1.95u to=1.999u
meas tran idle1 max v(vgn2) from=2.1u to=2.399u
meas tran idle2 max v(vgn2) from=2.6u to=2.799u
meas tran idle3 max v(vgn2) from=3u to=3.199u
meas tran idle4 max v(vgn2) from=3.4u to=3.599u
let vgn2_idle_max_v = max(max(max(idle0, idle1), max(idle2, idle3)), max(idle4, forced_again))
let vgn2_idle_max_v = max(vgn2_idle_max_v, max(again2, again4))

* meter capacitor
let mim = abs(v(meter) - v(vddl))
meas tran meter_mim_max_v max mim from=1.95u to=5u

* charge from VDDL for one VGN2 serving channel 0
meas tran charge_vgn2 integ i(vdut_supply) from=1.99u to=2.29u
let vddl_vgn2_pc = charge_vgn2*1e12

* settled supply current of the generator
meas tran idle_vddl avg i(vdut_supply) from=4u to=5u
let vddl_idle_na = abs(idle_vddl)*1e9

let grant_margin_ns = min(min(margin1, margin2), min(margin3, margin4))*1e9
echo "vgn2_width_ns = $&vgn2_width_ns"
echo "vgn2_width_second_ns = $&vgn2_width_second_ns"
echo "vgn2_width_both_ns = $&vgn2_width_both_ns"
echo "vgn2_width_cut_ns = $&vgn2_width_cut_ns"
echo "meter_reset_ns = $&meter_reset_ns"
echo "grant_margin_ns = $&grant_margin_ns"
echo "ready_after_close_ns = $&ready_after_close_ns"
echo "meter_start_over_vddl_v = $&meter_over_v"
echo "meter_trip_v = $&meter_trip"
echo "meter_swing_v = $&meter_swing_v"
echo "meter_restore_mv = $&meter_restore_mv"
echo "meter_mim_max_v = $&meter_mim_max_v"
echo "line_skew_start_ns = $&line_skew_start_ns"
echo "line_skew_end_ns = $&line_skew_end_ns"
echo "trip_to_lines_off_ns = $&trip_to_lines_off_ns"
echo "gp6_step_v = $&gp6_step_v"
echo "gp6_step_shared_mv = $&gp6_step_shared_mv"
echo "gp6_step_cut_mv = $&gp6_step_cut_mv"
echo "gp6_step_waited_mv = $&gp6_step_waited_mv"
echo "gp6_step_first_mv = $&gp6_step_first_mv"
echo "wait_served_ok = $&wait_served_ok"
echo "both_served_ok = $&both_served_ok"
echo "cut_inside_ok = $&cut_inside_ok"
echo "line_cut_ns = $&line_cut_ns"
echo "vgn2_idle_max_v = $&vgn2_idle_max_v"
echo "forced_vgn2_ns = $&forced_vgn2_ns"
echo "forced_lines_v = $&forced_lines_v"
echo "forced_gp6_drop_v = $&forced_gp6_drop_v"
echo "vddl_vgn2_pc = $&vddl_vgn2_pc"
echo "vddl_idle_na = $&vddl_idle_na"
.endc

.end
