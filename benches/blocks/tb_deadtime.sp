dead-time block bench

.subckt fixture_inverter in out supply
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp out in supply supply sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt fixture_nor a b out supply
xna out a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb out b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa stack a supply supply sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpb out b stack supply sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends

* RC sets most of the stage delay, so the fixture moves little across corners
.subckt fixture_delay in out supply
x1 in first supply fixture_inverter
r1 first second 19k
c1 second 0 50f
x2 second out supply fixture_inverter
.ends

* supplies
vddl_dut vddl_dut 0 {vddl}
vddl_fixture vddl_fixture 0 {vddl}
vsense_vddl sense_vddl 0 {vddl}
vpp drain_supply 0 {vpp}

* INH and INHB, complementary with 0.2 ns edges
vinh inh_source 0 pwl(0 0
+ 2u 0 2.0002u {vddl}
+ 4u {vddl} 4.0002u 0
+ 5u 0 5.0002u {vddl}
+ 5.2u {vddl} 5.2002u 0
+ 6u 0 6.0002u {vddl}
+ 6.001u {vddl} 6.0012u 0
+ 6.1u 0 6.1002u {vddl}
+ 6.103u {vddl} 6.1032u 0
+ 6.2u 0 6.2002u {vddl}
+ 6.208u {vddl} 6.2082u 0
+ 7u 0 7.0002u {vddl}
+ 7.2u {vddl} 7.2002u 0
+ 7.201u 0 7.2012u {vddl}
+ 7.3u {vddl} 7.3002u 0
+ 7.303u 0 7.3032u {vddl}
+ 7.4u {vddl} 7.4002u 0
+ 7.408u 0 7.4082u {vddl}
+ 8u {vddl} 8.0002u 0
+ 20u 0 20.0002u {vddl})
vinhb inhb_source 0 pwl(0 {vddl}
+ 2u {vddl} 2.0002u 0
+ 4u 0 4.0002u {vddl}
+ 5u {vddl} 5.0002u 0
+ 5.2u 0 5.2002u {vddl}
+ 6u {vddl} 6.0002u 0
+ 6.001u 0 6.0012u {vddl}
+ 6.1u {vddl} 6.1002u 0
+ 6.103u 0 6.1032u {vddl}
+ 6.2u {vddl} 6.2002u 0
+ 6.208u 0 6.2082u {vddl}
+ 7u {vddl} 7.0002u 0
+ 7.2u 0 7.2002u {vddl}
+ 7.201u {vddl} 7.2012u 0
+ 7.3u 0 7.3002u {vddl}
+ 7.303u {vddl} 7.3032u 0
+ 7.4u 0 7.4002u {vddl}
+ 7.408u {vddl} 7.4082u 0
+ 8u 0 8.0002u {vddl}
+ 20u {vddl} 20.0002u 0)
rinh inh_source inh 1k
rinhb inhb_source inhb 1k

* force VGN1 high across the moment PON would rise, and once while PON is high
vforce force_source 0 pwl(0 0
+ 3u 0 3.0002u {vddl} 3.05u {vddl} 3.0502u 0
+ 4.99u 0 4.9902u {vddl} 5.03u {vddl} 5.0302u 0)
rforce force_source force 1k

* dead-time block with M3 and the one-shot's load
xdut inh inhb vgn1 pon gn3 vddl_dut 0 weylift_deadtime
xm3 m3_drain gn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rm3 drain_supply m3_drain 2k
cload_gn3 gn3 0 10f
cload_pon pon 0 30f

* one-shot emulation, VGN1 high from 0.5 ns to 5.5 ns after each PON edge
* Two PON edges closer than 5 ns give two short pulses here, where the one-shot holds VGN1
* high between them. That gap matters only if INH returns high inside it, which no case does.
xbuffer0 pon buffered vddl_fixture fixture_inverter
xbuffer1 buffered tap0 vddl_fixture fixture_inverter
xtap1 tap0 tap1 vddl_fixture fixture_delay
xtap2 tap1 tap2 vddl_fixture fixture_delay
xtap3 tap2 tap3 vddl_fixture fixture_delay
xtap4 tap3 tap4 vddl_fixture fixture_delay
xtap5 tap4 tap5 vddl_fixture fixture_delay
xinvert0 tap0 tap0_b vddl_fixture fixture_inverter
xinvert5 tap5 tap5_b vddl_fixture fixture_inverter
xneither tap0 tap5 neither vddl_fixture fixture_nor
xboth tap0_b tap5_b both vddl_fixture fixture_nor
xdiffer neither both differ vddl_fixture fixture_nor
xforce differ force vgn1_b vddl_fixture fixture_nor
xdrive vgn1_b vgn1_source vddl_fixture fixture_inverter
rvgn1 vgn1_source vgn1 1k

* trapezoidal ringing swamps the pA supply current, so gear integration is used
.options method=gear
.save v(inh) v(inhb) v(vgn1) v(pon) v(gn3) v(force) v(sense_vddl) i(vddl_dut)

.control
tran 10p 40u 0 5n

* thresholds from the supply
let half = v(sense_vddl)[0]/2
let low_band = 0.2*half
let high_band = 1.8*half

* GN3 is pulled up from a follower a threshold below VDDL, so its bands are taken from its own top.
* The top is read over 500 ns from the rising edge at 4 us, since the follower then creeps up by a few tenths of a volt over microseconds.
meas tran gn3_top max v(gn3) from=4u to=4.5u
let gn3_low = gn3_top/10
let gn3_high = gn3_top*9/10

* normal edges at 2 us and 4 us
meas tran gn3_fall trig v(inh) val=$&half rise=1 targ v(gn3) val=$&half fall=1
meas tran dead_rise trig v(gn3) val=$&half fall=1 targ v(pon) val=$&half rise=1
meas tran pon_fall trig v(inh) val=$&half fall=1 targ v(pon) val=$&half fall=1
meas tran dead_fall trig v(pon) val=$&half fall=1 targ v(gn3) val=$&half rise=1
let gn3_fall_ns = 1e9*gn3_fall
let td_rise_ns = 1e9*dead_rise
let pon_fall_ns = 1e9*pon_fall
let td_fall_ns = 1e9*dead_fall

* output edges, 10 to 90 percent
meas tran gn3_edge_fall trig v(gn3) val=$&gn3_high fall=1 targ v(gn3) val=$&gn3_low fall=1
meas tran gn3_edge_rise trig v(gn3) val=$&gn3_low rise=1 targ v(gn3) val=$&gn3_high rise=1
meas tran pon_edge_rise trig v(pon) val=$&low_band rise=1 targ v(pon) val=$&high_band rise=1
meas tran pon_edge_fall trig v(pon) val=$&high_band fall=1 targ v(pon) val=$&low_band fall=1
let gn3_edge_ns = 1e9*max(gn3_edge_fall, gn3_edge_rise)
let pon_edge_ns = 1e9*max(pon_edge_rise, pon_edge_fall)

* one-shot emulation as it ran
meas tran vgn1_start trig v(pon) val=$&half rise=1 targ v(vgn1) val=$&half rise=1
meas tran vgn1_width trig v(vgn1) val=$&half rise=1 targ v(vgn1) val=$&half fall=1
let fixture_delay_ns = 1e9*vgn1_start
let fixture_width_ns = 1e9*vgn1_width

* GN3 and PON never both above half the supply
let lower = (v(gn3) + v(pon) - abs(v(gn3) - v(pon)))/2
meas tran both_high max lower from=0 to=40u
let overlap_ok = both_high lt half

* PON stays low while VGN1 is forced high at 5 us, and rises once it is released
meas tran blocked_peak max v(pon) from=5.0005u to=5.03u
meas tran released find v(pon) at=5.033u
let pon_blocked_ok = (blocked_peak lt half) * (released gt half)

* PON stays high while VGN1 pulses at 2 us and is forced high at 3 us
meas tran pon_up when v(pon)=$&half rise=1
let hold_start = pon_up + 0.2e-9
meas tran held_low min v(pon) from=$&hold_start to=3.99u
let pon_held_ok = held_low gt half

* every short pulse leaves the outputs at rest in the right state
meas tran gn3_after_high1 find v(gn3) at=6.09u
meas tran gn3_after_high3 find v(gn3) at=6.19u
meas tran gn3_after_high8 find v(gn3) at=6.29u
meas tran pon_after_high8 find v(pon) at=6.29u
meas tran pon_after_low1 find v(pon) at=7.29u
meas tran pon_after_low3 find v(pon) at=7.39u
meas tran pon_after_low8 find v(pon) at=7.49u
meas tran gn3_after_low8 find v(gn3) at=7.49u
let high_ok = (gn3_after_high1 gt gn3_high) * (gn3_after_high3 gt gn3_high) * (gn3_after_high8 gt gn3_high) * (pon_after_high8 lt low_band)
let low_ok = (pon_after_low1 gt high_band) * (pon_after_low3 gt high_band) * (pon_after_low8 gt high_band) * (gn3_after_low8 lt gn3_low)
let short_pulses_ok = high_ok * low_ok

* settled supply current, INH low for 12 us and high for 20 us
meas tran supply_low avg i(vddl_dut) from=19u to=19.9u
meas tran supply_high avg i(vddl_dut) from=39u to=39.9u
let ivddl_low_na = -1e9*supply_low
let ivddl_high_na = -1e9*supply_high

echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "gn3_fall_ns = $&gn3_fall_ns"
echo "pon_fall_ns = $&pon_fall_ns"
echo "gn3_top_v = $&gn3_top"
echo "gn3_edge_ns = $&gn3_edge_ns"
echo "pon_edge_ns = $&pon_edge_ns"
echo "overlap_ok = $&overlap_ok"
echo "pon_blocked_ok = $&pon_blocked_ok"
echo "pon_held_ok = $&pon_held_ok"
echo "short_pulses_ok = $&short_pulses_ok"
echo "ivddl_low_na = $&ivddl_low_na"
echo "ivddl_high_na = $&ivddl_high_na"
echo "fixture_delay_ns = $&fixture_delay_ns"
echo "fixture_width_ns = $&fixture_width_ns"
.endc
.end
