output pair block bench

.include cells/weylift_translator.spice
.include cells/weylift_deadtime.spice

* supplies ramp together from zero with M3 on and M6 off
vvdd vdd 0 pwl(0 0 10u {vdd})
vvpp vpp 0 pwl(0 0 10u {vpp})
vvddl vddl 0 pwl(0 0 10u {vddl})

* gate sequence, each edge 5 us after the last
* GN3 falls, gp6 falls, gp6 rises, GN3 rises
* GN3 comes from IN through the kit buffer, the input translator and the dead-time block, whose VGN1 input is held low
vin input 0 pwl(0 0 15u 0 15.001u {vdd} 30u {vdd} 30.001u 0)
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
xtranslator in inh inhb vdd vddl 0 weylift_translator
rvgn1 vgn1 0 1k
xdeadtime inh inhb vgn1 pon gn3 vddl 0 weylift_deadtime

* the one-shot's input on PON
cload_pon pon 0 30f

* gp6 falls over 15 ns as the trimmed legs discharge it and rises over 3 ns through M5, through a driver of 1 kOhm
* 3.3 V is about the gate drive at which M6 gives 150 mV at 1 mA
vgp6_logic gp6_logic 0 pwl(0 0 20u 0 20.015u 1 25u 1 25.003u 0)
bgp6 gp6_source 0 v=v(vpp)-3.3*v(gp6_logic)
rgp6 gp6_source gp6 1k

xdut gp6 gn3 out vpp 0 weylift_outpair
rload out load 2k
cload load 0 20p

.save v(out) v(vpp) v(gp6) v(gn3)

.control
tran 1n 33u 0 10n

* OUT 2 us after each edge, against 10% of VPP from its rail
meas tran supply find v(vpp) at=14u
meas tran after_gn3_fall find v(out) at=17u
meas tran after_gp6_fall find v(out) at=22u
meas tran after_gp6_rise find v(out) at=27u
meas tran after_gn3_rise find v(out) at=32u
let band = 0.1*supply
let edges_ok = (after_gn3_fall lt band) + (after_gp6_fall gt supply - band) + (after_gp6_rise gt supply - band) + (after_gn3_rise lt band)

* OUT edges at the pin, 10 to 90 percent
let low_level = band
let high_level = supply - band
meas tran out_rise trig v(out) val=$&low_level rise=1 targ v(out) val=$&high_level rise=1
meas tran out_fall trig v(out) val=$&high_level fall=1 targ v(out) val=$&low_level fall=1
let out_rise_ns = 1e9*out_rise
let out_fall_ns = 1e9*out_fall

echo "edges_ok = $&edges_ok"
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
.endc
.end
