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
+ 99u {vdd} 99.0001u 0 99.03u 0 99.0301u {vdd})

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
tran 100n 102u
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
echo "glitch_stress_v = $&glitch_stress_v"
echo "glitch_settled_high_v = $&settled_high"
echo "glitch_excess_v = $&excess"
echo "glitch_shortfall_v = $&shortfall"
.endc
.end
