power-up in the six supply orders with IN low and with IN high, at code 3
.include cells/weylift.spice
.param tvdd=0 tvddl=20u tvpp=40u inhigh=0
xdut in trim0 trim1 trim2 out vdd vddl vpp 0 weylift
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+10u} {vdd})
vvddl vddl 0 pwl(0 0 {tvddl} 0 {tvddl+10u} {vddl})
vvpp vpp 0 pwl(0 0 {tvpp} 0 {tvpp+10u} {vpp})
xbuffer input 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vinput input 0 pwl(0 0 {tvdd} 0 {tvdd+10u} {inhigh*vdd})
* trim bits come up with VDD, as a register output would
vtrim0 trim0 0 pwl(0 0 {tvdd} 0 {tvdd+10u} {vdd})
vtrim1 trim1 0 pwl(0 0 {tvdd} 0 {tvdd+10u} {vdd})
vtrim2 trim2 0 0
rload out load 2k
cload load 0 20p
.control
let on_worst = 0
let glitch_worst = 0
let stress_worst = 0
let high_ok = 0
let low_ok = 0
foreach order 012 021 102 120 201 210
  foreach level 0 1
    let slot_vdd = 0
    let slot_vddl = 0
    let slot_vpp = 0
    if $order = 012
      let slot_vddl = 1
      let slot_vpp = 2
    end
    if $order = 021
      let slot_vddl = 2
      let slot_vpp = 1
    end
    if $order = 102
      let slot_vdd = 1
      let slot_vpp = 2
    end
    if $order = 120
      let slot_vdd = 2
      let slot_vpp = 1
    end
    if $order = 201
      let slot_vdd = 1
      let slot_vddl = 2
    end
    if $order = 210
      let slot_vdd = 2
      let slot_vddl = 1
    end
    let t_vdd = 20e-6*slot_vdd
    let t_vddl = 20e-6*slot_vddl
    let t_vpp = 20e-6*slot_vpp
    alterparam tvdd = $&t_vdd
    alterparam tvddl = $&t_vddl
    alterparam tvpp = $&t_vpp
    alterparam inhigh = $level
    reset
    * Gear integration and a 20 ns step limit, set after each reset, because the trapezoidal rule let the meter's trip latch ring and fall back during a slow VDD ramp, which doubled VGN2 in the simulation only.
    option method=gear
    * The run ends 20 us after the last supply is up. In 120 us runs at slow no figure moved after 60 us.
    tran 100n 70u 0 20n
    let stress = v(vpp)-v(xdut.gp6)
    let conducting = stress gt 0.4
    meas tran on_time integ conducting from=0 to=70u
    meas tran glitch max v(out) from=0 to=70u
    meas tran peak max stress from=0 to=70u
    meas tran final find v(out) at=70u
    meas tran supply find v(vpp) at=70u
    echo "order $order in $level: m6 on $&on_time s, out peak $&glitch V, stress $&peak V, out end $&final V"
    if peak > stress_worst
      let stress_worst = peak
    end
    if $level = 0
      if on_time > on_worst
        let on_worst = on_time
      end
      if glitch > glitch_worst
        let glitch_worst = glitch
      end
      if final < 0.1*supply
        let low_ok = low_ok + 1
      end
    else
      if final > 0.9*supply
        let high_ok = high_ok + 1
      end
    end
  end
end
let on_ns = on_worst*1e9
echo "powerup_m6_on_ns = $&on_ns"
echo "powerup_out_glitch_v = $&glitch_worst"
echo "powerup_stress_v = $&stress_worst"
echo "powerup_low_ok = $&low_ok"
echo "powerup_high_ok = $&high_ok"
.endc
.end
