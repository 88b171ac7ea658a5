input pulses of 0.5 to 30 ns, high and low, at code 3
.include cells/weylift.spice
xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
* supplies ramp together from zero, so no run starts from an ambiguous operating point
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 pwl(0 0 10u {vddl})
vvpp vpp 0 pwl(0 0 10u {vpp})
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 2e-05 0 2.00001e-05 {vdd} 2.00005e-05 {vdd} 2.00006e-05 0 2.3e-05 0 2.30001e-05 {vdd} 2.3001e-05 {vdd} 2.30011e-05 0 2.6e-05 0 2.60001e-05 {vdd} 2.6002e-05 {vdd} 2.60021e-05 0 2.9e-05 0 2.90001e-05 {vdd} 2.9003e-05 {vdd} 2.90031e-05 0 3.2e-05 0 3.20001e-05 {vdd} 3.2005e-05 {vdd} 3.20051e-05 0 3.5e-05 0 3.50001e-05 {vdd} 3.5008e-05 {vdd} 3.50081e-05 0 3.8e-05 0 3.80001e-05 {vdd} 3.8012e-05 {vdd} 3.80121e-05 0 4.1e-05 0 4.10001e-05 {vdd} 4.102e-05 {vdd} 4.10201e-05 0 4.4e-05 0 4.40001e-05 {vdd} 4.403e-05 {vdd} 4.40301e-05 0 5e-05 0 5.00001e-05 {vdd} 5.5e-05 {vdd} 5.50001e-05 0 5.50005e-05 0 5.50006e-05 {vdd} 5.8e-05 {vdd} 5.80001e-05 0 5.8001e-05 0 5.80011e-05 {vdd} 6.1e-05 {vdd} 6.10001e-05 0 6.1002e-05 0 6.10021e-05 {vdd} 6.4e-05 {vdd} 6.40001e-05 0 6.4003e-05 0 6.40031e-05 {vdd} 6.7e-05 {vdd} 6.70001e-05 0 6.7005e-05 0 6.70051e-05 {vdd} 7e-05 {vdd} 7.00001e-05 0 7.0008e-05 0 7.00081e-05 {vdd} 7.3e-05 {vdd} 7.30001e-05 0 7.3012e-05 0 7.30121e-05 {vdd} 7.6e-05 {vdd} 7.60001e-05 0 7.602e-05 0 7.60201e-05 {vdd} 7.9e-05 {vdd} 7.90001e-05 0 7.903e-05 0 7.90301e-05 {vdd})
vtrim0 trim0 0 pwl(0 0 10u {vdd})
vtrim1 trim1 0 pwl(0 0 10u {vdd})
vtrim2 trim2 0 0
rload out load 2k
cload load 0 20p
.control
tran 100n 82u
let stress = v(vpp)-v(xdut.gp6)
meas tran glitch_stress_v max stress from=15u to=82u
meas tran reference_level_v find stress at=52u
meas tran after_high0 find stress at=2.20005e-05
meas tran after_high1 find stress at=2.5001e-05
meas tran after_high2 find stress at=2.8002e-05
meas tran after_high3 find stress at=3.1003e-05
meas tran after_high4 find stress at=3.4005e-05
meas tran after_high5 find stress at=3.7008e-05
meas tran after_high6 find stress at=4.0012e-05
meas tran after_high7 find stress at=4.302e-05
meas tran after_high8 find stress at=4.603e-05
meas tran after_low0 find stress at=5.70005e-05
meas tran after_low1 find stress at=6.0001e-05
meas tran after_low2 find stress at=6.3002e-05
meas tran after_low3 find stress at=6.6003e-05
meas tran after_low4 find stress at=6.9005e-05
meas tran after_low5 find stress at=7.2008e-05
meas tran after_low6 find stress at=7.5012e-05
meas tran after_low7 find stress at=7.802e-05
meas tran after_low8 find stress at=8.103e-05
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
echo "glitch_settled_high_v = $&settled_high"
echo "glitch_excess_v = $&excess"
echo "glitch_shortfall_v = $&shortfall"
.endc
.end
