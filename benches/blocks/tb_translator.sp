translator block bench

* supplies
vbuffer buffer_supply 0 {vdd}
vdd_in vdd_in 0 {vdd}
vddl_in vddl_in 0 {vddl}
vdd_trim vdd_trim 0 {vdd}
vddl_trim vddl_trim 0 {vddl}
vsense_vdd sense_vdd 0 {vdd}
vsense_vddl sense_vddl 0 {vddl}

* input, low for 5 us, high for 5 us, then low
vin in_source 0 pwl(0 0 5u 0 5.0001u {vdd} 10u {vdd} 10.0001u 0)
rin in_source in 1k

* translator for IN, loaded by the dead-time block
xbuffer_in in 0 0 buffer_supply buffer_supply a_in sky130_fd_sc_hd__buf_2
xin a_in y_in yb_in vdd_in vddl_in 0 weylift_translator
cload_y_in y_in 0 30f
cload_yb_in yb_in 0 30f

* translator for a trim bit, Y on the trim-leg gates
xbuffer_trim in 0 0 buffer_supply buffer_supply a_trim sky130_fd_sc_hd__buf_2
xtrim a_trim y_trim yb_trim vdd_trim vddl_trim 0 weylift_translator
cload_y_trim y_trim 0 0.8p

* VDDL ramps of 1 us and 100 us with VDD absent
vddl_ramp_fast vddl_ramp_fast 0 pwl(0 0 10n 0 1.01u {vddl})
vddl_ramp_slow vddl_ramp_slow 0 pwl(0 0 10n 0 100.01u {vddl})
xbuffer_off_fast 0 0 0 0 0 a_off_fast sky130_fd_sc_hd__buf_2
xbuffer_off_slow 0 0 0 0 0 a_off_slow sky130_fd_sc_hd__buf_2
xoff_fast a_off_fast y_off_fast yb_off_fast 0 vddl_ramp_fast 0 weylift_translator
xoff_slow a_off_slow y_off_slow yb_off_slow 0 vddl_ramp_slow 0 weylift_translator
cload_y_off_fast y_off_fast 0 30f
cload_yb_off_fast yb_off_fast 0 30f
cload_y_off_slow y_off_slow 0 30f
cload_yb_off_slow yb_off_slow 0 30f

* trapezoidal ringing swamps the pA supply currents, so gear integration is used
.options method=gear
.save v(in) v(a_in) v(y_in) v(yb_in) v(y_trim) v(y_off_fast) v(yb_off_fast) v(y_off_slow) v(yb_off_slow)
.save v(sense_vdd) v(sense_vddl) i(vdd_in) i(vddl_in)

.control
tran 10p 15u 0 20n

* thresholds from the supplies
let half_vdd = v(sense_vdd)[0]/2
let half = v(sense_vddl)[0]/2
let low_band = 0.2*half
let high_band = 1.8*half

* delay through buffer and translator
meas tran rise_y trig v(in) val=$&half_vdd rise=1 targ v(y_in) val=$&half rise=1
meas tran fall_y trig v(in) val=$&half_vdd fall=1 targ v(y_in) val=$&half fall=1
meas tran fall_yb trig v(in) val=$&half_vdd rise=1 targ v(yb_in) val=$&half fall=1
meas tran rise_yb trig v(in) val=$&half_vdd fall=1 targ v(yb_in) val=$&half rise=1
let tpd_rise_ns = rise_y*1e9
let tpd_fall_ns = fall_y*1e9
let tpd_yb_fall_ns = fall_yb*1e9
let tpd_yb_rise_ns = rise_yb*1e9

* trim bit settling to 10 percent of the swing
meas tran settle_rise trig v(in) val=$&half_vdd rise=1 targ v(y_trim) val=$&high_band rise=1
meas tran settle_fall trig v(in) val=$&half_vdd fall=1 targ v(y_trim) val=$&low_band fall=1
let trim_settle_ns = 1e9*max(settle_rise, settle_fall)

* settled supply currents
meas tran vddl_low avg i(vddl_in) from=14u to=14.9u
meas tran vddl_high avg i(vddl_in) from=9u to=9.9u
meas tran vdd_low avg i(vdd_in) from=14u to=14.9u
meas tran vdd_high avg i(vdd_in) from=9u to=9.9u
let ivddl_low_na = -1e9*vddl_low
let ivddl_high_na = -1e9*vddl_high
let ivdd_low_na = -1e9*vdd_low
let ivdd_high_na = -1e9*vdd_high

echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpd_yb_fall_ns = $&tpd_yb_fall_ns"
echo "tpd_yb_rise_ns = $&tpd_yb_rise_ns"
echo "trim_settle_ns = $&trim_settle_ns"
echo "ivddl_low_na = $&ivddl_low_na"
echo "ivddl_high_na = $&ivddl_high_na"
echo "ivdd_low_na = $&ivdd_low_na"
echo "ivdd_high_na = $&ivdd_high_na"

* power-up run
tran 1n 1.1m 0 2u

* outputs with VDD absent, after the ramps and a 1 ms hold
meas tran y_fast find v(y_off_fast) at=1.1m
meas tran y_slow find v(y_off_slow) at=1.1m
meas tran yb_fast find v(yb_off_fast) at=1.1m
meas tran yb_slow find v(yb_off_slow) at=1.1m
meas tran y_peak_fast max v(y_off_fast) from=0 to=1.1m
meas tran y_peak_slow max v(y_off_slow) from=0 to=1.1m
let y_unpowered_v = max(y_fast, y_slow)
let yb_unpowered_v = min(yb_fast, yb_slow)
let y_unpowered_peak_v = max(y_peak_fast, y_peak_slow)

echo "y_unpowered_v = $&y_unpowered_v"
echo "yb_unpowered_v = $&yb_unpowered_v"
echo "y_unpowered_peak_v = $&y_unpowered_peak_v"
.endc
.end
