level-up stage block bench, code 3, driven by the channel sequencer and the pulse generator and loaded by the output pair
.include cells/weylift_channel.spice
.include cells/weylift_pulse.spice

* supplies ramp together from zero with PON low and M3 on
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* PON rises at 20 and 30 us and falls at 25 and 35 us
vpon pon_source 0 pwl(0 0
+ 20u 0 20.0002u {vddl} 25u {vddl} 25.0002u 0
+ 30u 0 30.0002u {vddl} 35u {vddl} 35.0002u 0)
rpon pon_source pon 1k

* GN3 as the dead-time block drives it
* It falls 20 ns before each PON rise and rises 200 ns after each PON fall, by when the falling pulse has returned gp6
* to VPP. gp6_before_gn3_v checks that.
vgn3 gn3_source 0 pwl(0 0 10u {vddl}
+ 19.98u {vddl} 19.982u 0 25.2u 0 25.202u {vddl}
+ 29.98u {vddl} 29.982u 0 35.2u 0 35.202u {vddl})
rgn3 gn3_source gn3 1k

* channel sequencer at code 3, its trim enables as the trim translators hold them, and the pulse generator
xchannel pon vddl vddl 0 vgn2 ready vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 vdd vddl 0 weylift_channel
xpulse ready 0 0 0 vgn2 meter line_meter vdd vddl 0 weylift_pulse

xdut vgn1 kick hold line_base line_trim0 line_trim1 line_trim2 gp6 vpp vddl 0 weylift_levelup
xoutpair gp6 gn3 out vpp 0 weylift_outpair
rload out load 2k
cload load 0 20p

.save v(vpp) v(gp6) v(gn3) v(out)

.control
tran 1n 38u 0 10n

* gp6 2 us after each sequence, at least 2.5 V below VPP after a rising one and within 0.4 V after a falling one
meas tran supply find v(vpp) at=19u
meas tran after_rise1 find v(gp6) at=22u
meas tran after_fall1 find v(gp6) at=27u
meas tran after_rise2 find v(gp6) at=32u
meas tran after_fall2 find v(gp6) at=37u
let edges_ok = (supply - after_rise1 gt 2.5) + (supply - after_fall1 lt 0.4) + (supply - after_rise2 gt 2.5) + (supply - after_fall2 lt 0.4)
let gp6_step_v = supply - after_rise2
let gp6_return_v = max(supply - after_fall1, supply - after_fall2)

* gp6 where GN3 starts to rise
meas tran before_gn3_1 find v(gp6) at=25.2u
meas tran before_gn3_2 find v(gp6) at=35.2u
let gp6_before_gn3_v = max(supply - before_gn3_1, supply - before_gn3_2)

echo "edges_ok = $&edges_ok"
echo "gp6_step_v = $&gp6_step_v"
echo "gp6_return_v = $&gp6_return_v"
echo "gp6_before_gn3_v = $&gp6_before_gn3_v"
.endc
.end
