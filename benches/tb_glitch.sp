input pulses of 0.5 to 30 ns, high and low, at the tester's code
.include cells/weylift.spice
.param code=3

xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift

* supplies ramp together from zero, so no run starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})

* input through the kit buffer
* The tester's slot comes first, high from 20 to 30.6 us. High pulses of 0.5 to 30 ns follow every 3 us from 40 us,
* then a full rising edge at 70 us and low pulses of the same widths every 3 us from 75 us, with 0.1 ns edges on the pulses.
* After a full falling edge at 103 us come high pulses of 15 to 100 ns every 3 us from 106 us, a full rising edge at
* 121 us and low pulses of the same widths from 124 us, which bound the shortest pulse that OUT follows in full.
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0
+ 20u 0 20.001u {vdd} 30.6u {vdd} 30.601u 0
+ 40u 0 40.0001u {vdd} 40.0005u {vdd} 40.0006u 0
+ 43u 0 43.0001u {vdd} 43.001u {vdd} 43.0011u 0
+ 46u 0 46.0001u {vdd} 46.002u {vdd} 46.0021u 0
+ 49u 0 49.0001u {vdd} 49.003u {vdd} 49.0031u 0
+ 52u 0 52.0001u {vdd} 52.005u {vdd} 52.0051u 0
+ 55u 0 55.0001u {vdd} 55.008u {vdd} 55.0081u 0
+ 58u 0 58.0001u {vdd} 58.012u {vdd} 58.0121u 0
+ 61u 0 61.0001u {vdd} 61.02u {vdd} 61.0201u 0
+ 64u 0 64.0001u {vdd} 64.03u {vdd} 64.0301u 0
+ 70u 0 70.0001u {vdd}
+ 75u {vdd} 75.0001u 0 75.0005u 0 75.0006u {vdd}
+ 78u {vdd} 78.0001u 0 78.001u 0 78.0011u {vdd}
+ 81u {vdd} 81.0001u 0 81.002u 0 81.0021u {vdd}
+ 84u {vdd} 84.0001u 0 84.003u 0 84.0031u {vdd}
+ 87u {vdd} 87.0001u 0 87.005u 0 87.0051u {vdd}
+ 90u {vdd} 90.0001u 0 90.008u 0 90.0081u {vdd}
+ 93u {vdd} 93.0001u 0 93.012u 0 93.0121u {vdd}
+ 96u {vdd} 96.0001u 0 96.02u 0 96.0201u {vdd}
+ 99u {vdd} 99.0001u 0 99.03u 0 99.0301u {vdd}
+ 103u {vdd} 103.001u 0
+ 106u 0 106.0001u {vdd} 106.015u {vdd} 106.0151u 0
+ 109u 0 109.0001u {vdd} 109.025u {vdd} 109.0251u 0
+ 112u 0 112.0001u {vdd} 112.04u {vdd} 112.0401u 0
+ 115u 0 115.0001u {vdd} 115.06u {vdd} 115.0601u 0
+ 118u 0 118.0001u {vdd} 118.1u {vdd} 118.1001u 0
+ 121u 0 121.001u {vdd}
+ 124u {vdd} 124.0001u 0 124.015u 0 124.0151u {vdd}
+ 127u {vdd} 127.0001u 0 127.025u 0 127.0251u {vdd}
+ 130u {vdd} 130.0001u 0 130.04u 0 130.0401u {vdd}
+ 133u {vdd} 133.0001u 0 133.06u 0 133.0601u {vdd}
+ 136u {vdd} 136.0001u 0 136.1u 0 136.1001u {vdd})

* trim code, up with VDD
vtrim0 trim0 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
vtrim1 trim1 0 pwl(0 0 10u {vdd*(floor(code/2)-2*floor(code/4))})
vtrim2 trim2 0 pwl(0 0 10u {vdd*floor(code/4)})

* load and the tester's 1 mA sink during its slot
rload out load 2k
cload load 0 20p
isink out 0 pwl(0 0 20.5u 0 20.501u 1m 30.5u 1m 30.501u 0)

.save v(out) v(vpp) v(xdut.gp6)

.control
tran 100n 139u
let stress = v(vpp)-v(xdut.gp6)
meas tran glitch_stress_v max stress from=35u to=102u
meas tran reference_level_v find stress at=72u
meas tran after_high0 find stress at=42.0005u
meas tran after_high1 find stress at=45.001u
meas tran after_high2 find stress at=48.002u
meas tran after_high3 find stress at=51.003u
meas tran after_high4 find stress at=54.005u
meas tran after_high5 find stress at=57.008u
meas tran after_high6 find stress at=60.012u
meas tran after_high7 find stress at=63.02u
meas tran after_high8 find stress at=66.03u
meas tran after_low0 find stress at=77.0005u
meas tran after_low1 find stress at=80.001u
meas tran after_low2 find stress at=83.002u
meas tran after_low3 find stress at=86.003u
meas tran after_low4 find stress at=89.005u
meas tran after_low5 find stress at=92.008u
meas tran after_low6 find stress at=95.012u
meas tran after_low7 find stress at=98.02u
meas tran after_low8 find stress at=101.03u
let settled_high = after_high0
if after_high1 > settled_high
  let settled_high = after_high1
end
if after_high2 > settled_high
  let settled_high = after_high2
end
if after_high3 > settled_high
  let settled_high = after_high3
end
if after_high4 > settled_high
  let settled_high = after_high4
end
if after_high5 > settled_high
  let settled_high = after_high5
end
if after_high6 > settled_high
  let settled_high = after_high6
end
if after_high7 > settled_high
  let settled_high = after_high7
end
if after_high8 > settled_high
  let settled_high = after_high8
end
let deepest_low = after_low0
if after_low1 > deepest_low
  let deepest_low = after_low1
end
if after_low2 > deepest_low
  let deepest_low = after_low2
end
if after_low3 > deepest_low
  let deepest_low = after_low3
end
if after_low4 > deepest_low
  let deepest_low = after_low4
end
if after_low5 > deepest_low
  let deepest_low = after_low5
end
if after_low6 > deepest_low
  let deepest_low = after_low6
end
if after_low7 > deepest_low
  let deepest_low = after_low7
end
if after_low8 > deepest_low
  let deepest_low = after_low8
end
let shallowest_low = after_low0
if after_low1 < shallowest_low
  let shallowest_low = after_low1
end
if after_low2 < shallowest_low
  let shallowest_low = after_low2
end
if after_low3 < shallowest_low
  let shallowest_low = after_low3
end
if after_low4 < shallowest_low
  let shallowest_low = after_low4
end
if after_low5 < shallowest_low
  let shallowest_low = after_low5
end
if after_low6 < shallowest_low
  let shallowest_low = after_low6
end
if after_low7 < shallowest_low
  let shallowest_low = after_low7
end
if after_low8 < shallowest_low
  let shallowest_low = after_low8
end
let excess = deepest_low - reference_level_v
let shortfall = reference_level_v - shallowest_low
* OUT after each pulse, against 10 and 90 % of VPP
meas tran vpp_level find v(vpp) at=72u
meas tran out_high0 max v(out) from=40u to=42.9u
meas tran out_high1 max v(out) from=43u to=45.9u
meas tran out_high2 max v(out) from=46u to=48.9u
meas tran out_high3 max v(out) from=49u to=51.9u
meas tran out_high4 max v(out) from=52u to=54.9u
meas tran out_high5 max v(out) from=55u to=57.9u
meas tran out_high6 max v(out) from=58u to=60.9u
meas tran out_high7 max v(out) from=61u to=63.9u
meas tran out_high8 max v(out) from=64u to=66.9u
meas tran out_high9 max v(out) from=106u to=108.9u
meas tran out_high10 max v(out) from=109u to=111.9u
meas tran out_high11 max v(out) from=112u to=114.9u
meas tran out_high12 max v(out) from=115u to=117.9u
meas tran out_high13 max v(out) from=118u to=120.9u
meas tran out_low0 min v(out) from=75u to=77.9u
meas tran out_low1 min v(out) from=78u to=80.9u
meas tran out_low2 min v(out) from=81u to=83.9u
meas tran out_low3 min v(out) from=84u to=86.9u
meas tran out_low4 min v(out) from=87u to=89.9u
meas tran out_low5 min v(out) from=90u to=92.9u
meas tran out_low6 min v(out) from=93u to=95.9u
meas tran out_low7 min v(out) from=96u to=98.9u
meas tran out_low8 min v(out) from=99u to=101.9u
meas tran out_low9 min v(out) from=124u to=126.9u
meas tran out_low10 min v(out) from=127u to=129.9u
meas tran out_low11 min v(out) from=130u to=132.9u
meas tran out_low12 min v(out) from=133u to=135.9u
meas tran out_low13 min v(out) from=136u to=138.9u
compose widths values 0.5 1 2 3 5 8 12 15 20 25 30 40 60 100
let high_peak = vector(14)
let low_dip = vector(14)
let high_peak[0] = out_high0
let low_dip[0] = out_low0
let high_peak[1] = out_high1
let low_dip[1] = out_low1
let high_peak[2] = out_high2
let low_dip[2] = out_low2
let high_peak[3] = out_high3
let low_dip[3] = out_low3
let high_peak[4] = out_high4
let low_dip[4] = out_low4
let high_peak[5] = out_high5
let low_dip[5] = out_low5
let high_peak[6] = out_high6
let low_dip[6] = out_low6
let high_peak[7] = out_high9
let low_dip[7] = out_low9
let high_peak[8] = out_high7
let low_dip[8] = out_low7
let high_peak[9] = out_high10
let low_dip[9] = out_low10
let high_peak[10] = out_high8
let low_dip[10] = out_low8
let high_peak[11] = out_high11
let low_dip[11] = out_low11
let high_peak[12] = out_high12
let low_dip[12] = out_low12
let high_peak[13] = out_high13
let low_dip[13] = out_low13

* ignored up to the longest pulse that OUT does not leave its rail for, in full from the shortest that all longer ones follow
let high_ignored = 0
let low_ignored = 0
let k = 0
while k < 14
  if high_peak[k] > 0.1*vpp_level
    break
  end
  let high_ignored = widths[k]
  let k = k + 1
end
let k = 0
while k < 14
  if low_dip[k] < 0.9*vpp_level
    break
  end
  let low_ignored = widths[k]
  let k = k + 1
end
let high_full = -1
let low_full = -1
let k = 13
while k >= 0
  if high_peak[k] < 0.9*vpp_level
    break
  end
  let high_full = widths[k]
  let k = k - 1
end
let k = 13
while k >= 0
  if low_dip[k] > 0.1*vpp_level
    break
  end
  let low_full = widths[k]
  let k = k - 1
end
echo "glitch_stress_v = $&glitch_stress_v"
echo "glitch_settled_high_v = $&settled_high"
echo "glitch_excess_v = $&excess"
echo "glitch_shortfall_v = $&shortfall"
* a 100 ns pulse that OUT does not follow is a broken part, so the figure is printed as a word and the run fails
echo "pulse_high_ignored_ns = $&high_ignored"
echo "pulse_low_ignored_ns = $&low_ignored"
if high_full > 0
  echo "pulse_high_full_ns = $&high_full"
else
  echo "pulse_high_full_ns = none up to 100 ns"
end
if low_full > 0
  echo "pulse_low_full_ns = $&low_full"
else
  echo "pulse_low_full_ns = none up to 100 ns"
end
.endc
.end
