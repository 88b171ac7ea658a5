`timescale 1ns/1ps

module weylift #(
  parameter string PARAMETERS = "model/parameters.txt",
  parameter real LOAD_RESISTANCE = 2000.0
) (
  input  logic       IN,
  input  logic [2:0] TRIM,
  input  real        VDD, VDDL, VPP,
  input  real        ILOAD,
  input  real        CLOAD,
  output real        OUT,
  output logic       OUT_LOGIC,
  output logic       VALID,
  output real        gp6,
  output real        QVPP,
  output real        DROP_1MA
);

  // supply ranges of the datasheet, VPP up to the 10 V stretch
  localparam real VDD_MIN = 1.62, VDD_MAX = 1.98;
  localparam real VDDL_MIN = 4.5, VDDL_MAX = 5.5;
  localparam real VPP_MIN = 6.0, VPP_MAX = 10.0;

  // time steps, s
  localparam real RAMP_STEP = 0.2e-9;
  localparam real TAIL_STEP_MAX = 50e-9;
  localparam real HOLD_STEP = 1e-3;

  // parameters, each from the file
  real d_pon_rise, d_gn3_fall, d_pon_fall, d_gn3_rise, gn3_edge, gn3_high;
  real d_vgn2, d_leg_start, t_meter, d_return_start, d_return_end;
  real q_unit, q_base, c_gp6, c_gd, c_hold, i_leak;
  real beta6, vth6, beta6_sat, vth6_sat, beta3, vth3;
  real q_rise, c_rise, q_fall, c_fall, i_static_low, i_static_high;

  // state
  real now, last;
  real vgs, vgs_start, out_start, removed, q_target, i_legs, droop;
  real vc, vo, gn3_gate;
  real t_edge, t_legs, t_legs_end, t_gn3, t_return_start, t_return_end;
  real vgs_return;
  logic rising, legs_on, returning, m3_on, powered, settled;
  logic overhead_due, defined;
  real vpp_seen, iload_seen, cload_seen;

  function automatic real lookup(input string wanted);
    string name, unit, bench, line;
    real value;
    integer fd, n;
    string path;
    path = PARAMETERS;
    void'($value$plusargs("parameters=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "weylift: cannot open the parameter file %s", path);
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n > 0 && line.substr(0, 0) != "#") begin
        n = $sscanf(line, "%s %f %s %s", name, value, unit, bench);
        if (n == 4 && name == wanted) begin
          $fclose(fd);
          return value;
        end
      end
    end
    $fclose(fd);
    $fatal(1, "weylift: %s holds no parameter %s", path, wanted);
    return 0.0;
  endfunction

  initial begin
    d_pon_rise = lookup("d_pon_rise");
    d_gn3_fall = lookup("d_gn3_fall");
    d_pon_fall = lookup("d_pon_fall");
    d_gn3_rise = lookup("d_gn3_rise");
    gn3_edge = lookup("gn3_edge");
    gn3_high = lookup("gn3_high");
    d_vgn2 = lookup("d_vgn2");
    d_leg_start = lookup("d_leg_start");
    t_meter = lookup("t_meter");
    d_return_start = lookup("d_return_start");
    d_return_end = lookup("d_return_end");
    q_unit = lookup("q_unit");
    q_base = lookup("q_base");
    c_gp6 = lookup("c_gp6");
    c_gd = lookup("c_gd");
    c_hold = lookup("c_hold");
    i_leak = lookup("i_leak");
    beta6 = lookup("beta6");
    vth6 = lookup("vth6");
    beta6_sat = lookup("beta6_sat");
    vth6_sat = lookup("vth6_sat");
    beta3 = lookup("beta3");
    vth3 = lookup("vth3");
    q_rise = lookup("q_rise");
    c_rise = lookup("c_rise");
    q_fall = lookup("q_fall");
    c_fall = lookup("c_fall");
    i_static_low = lookup("i_static_low");
    i_static_high = lookup("i_static_high");
  end

  // output PMOS, current for a source-drain voltage x
  function automatic real m6_current(input real drive, input real x);
    real overdrive, linear, saturated, x_clamped;
    overdrive = drive - vth6;
    saturated = drive > vth6_sat ? beta6_sat / 2.0 * (drive - vth6_sat) ** 2 : 0.0;
    if (overdrive <= 0.0) return 0.0;
    x_clamped = x < overdrive ? x : overdrive;
    linear = beta6 * (overdrive * x_clamped - x_clamped * x_clamped / 2.0);
    return linear < saturated ? linear : saturated;
  endfunction

  // pin voltage with M6 alone, from I6 = (vo - vc)/R + iload
  function automatic real pin_high(input real drive, input real supply, input real cap_voltage, input real sink);
    real overdrive, limit, knee, x, b, discriminant;
    overdrive = drive - vth6;
    if (overdrive <= 0.0) return cap_voltage - sink * LOAD_RESISTANCE;
    limit = drive > vth6_sat ? beta6_sat / 2.0 * (drive - vth6_sat) ** 2 : 0.0;
    if (limit > beta6 * overdrive * overdrive / 2.0) limit = beta6 * overdrive * overdrive / 2.0;
    knee = overdrive * overdrive - 2.0 * limit / beta6;
    knee = overdrive - (knee > 0.0 ? $sqrt(knee) : 0.0);
    x = supply - cap_voltage - LOAD_RESISTANCE * (limit - sink);
    if (x >= knee) return supply - x;
    b = beta6 * overdrive + 1.0 / LOAD_RESISTANCE;
    discriminant = b * b - 2.0 * beta6 * ((supply - cap_voltage) / LOAD_RESISTANCE + sink);
    if (discriminant < 0.0) discriminant = 0.0;
    x = (b - $sqrt(discriminant)) / beta6;
    return supply - x;
  endfunction

  function automatic real m3_current(input real gate, input real v);
    real overdrive, v_clamped;
    overdrive = gate - vth3;
    if (overdrive <= 0.0 || v <= 0.0) return 0.0;
    v_clamped = v < overdrive ? v : overdrive;
    return beta3 * (overdrive * v_clamped - v_clamped * v_clamped / 2.0);
  endfunction

  // pin voltage with M3 alone
  function automatic real pin_low(input real gate, input real cap_voltage, input real sink);
    real overdrive, v, b, discriminant;
    overdrive = gate - vth3;
    if (overdrive <= 0.0) return cap_voltage - sink * LOAD_RESISTANCE;
    v = cap_voltage - LOAD_RESISTANCE * (sink + beta3 * overdrive * overdrive / 2.0);
    if (v >= overdrive) return v;
    b = beta3 * overdrive + 1.0 / LOAD_RESISTANCE;
    discriminant = b * b - 2.0 * beta3 * (cap_voltage / LOAD_RESISTANCE - sink);
    if (discriminant < 0.0) discriminant = 0.0;
    return (b - $sqrt(discriminant)) / beta3;
  endfunction

  // both devices on, by bisection, as the current into the pin falls with its voltage
  function automatic real pin_both(input real drive, input real gate, input real supply, input real cap_voltage, input real sink);
    real low, high, middle, balance;
    low = 0.0;
    high = supply;
    repeat (40) begin
      middle = (low + high) / 2.0;
      balance = m6_current(drive, supply - middle) - m3_current(gate, middle) - (middle - cap_voltage) / LOAD_RESISTANCE - sink;
      if (balance > 0.0) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  function automatic real pin(input real drive, input real gate, input real supply, input real cap_voltage, input real sink);
    real v;
    if (gate > vth3 && drive > vth6_sat) v = pin_both(drive, gate, supply, cap_voltage, sink);
    else if (gate > vth3) v = pin_low(gate, cap_voltage, sink);
    else v = pin_high(drive, supply, cap_voltage, sink);
    if (v < 0.0) v = 0.0;
    if (v > supply) v = supply;
    return v;
  endfunction

  // While the gate is floating, its drive is base - ratio*OUT through M6's gate-drain capacitance, so the pin and the
  // drive are solved together. Solved step by step, the loop gain of the Miller feedback exceeds one and rings.
  function automatic real pin_coupled(input real base, input real ratio, input real gate, input real supply, input real cap_voltage, input real sink);
    real low, high, g_low, g_high, v, g;
    int side;
    low = 0.0;
    high = supply;
    g_low = pin(base, gate, supply, cap_voltage, sink);
    g_high = pin(base - ratio * supply, gate, supply, cap_voltage, sink) - supply;
    if (g_low <= 0.0) return 0.0;
    if (g_high >= 0.0) return supply;
    side = 0;
    repeat (60) begin
      v = (low * g_high - high * g_low) / (g_high - g_low);
      g = pin(base - ratio * v, gate, supply, cap_voltage, sink) - v;
      if (g > 0.0) begin
        low = v;
        g_low = g;
        if (side == 1) g_high = g_high / 2.0;
        side = 1;
      end else begin
        high = v;
        g_high = g;
        if (side == -1) g_low = g_low / 2.0;
        side = -1;
      end
      if (high - low < 1e-5 || (g < 1e-5 && g > -1e-5)) break;
    end
    return v;
  endfunction

  // drop at 1 mA, the triode solution of I6 = 1 mA
  function automatic real drop_at(input real drive, input real current);
    real overdrive, discriminant;
    overdrive = drive - vth6;
    if (overdrive <= 0.0) return VPP;
    discriminant = overdrive * overdrive - 2.0 * current / beta6;
    if (discriminant < 0.0) return VPP;
    return overdrive - $sqrt(discriminant);
  endfunction

  function automatic logic supplies_valid();
    return VDD >= VDD_MIN && VDD <= VDD_MAX && VDDL >= VDDL_MIN && VDDL <= VDDL_MAX
      && VPP >= VPP_MIN && VPP <= VPP_MAX;
  endfunction

  function automatic real gn3_at(input real t);
    real ramp;
    if (!m3_on) return 0.0;
    ramp = gn3_edge / 0.8;
    if (t <= t_gn3 - ramp / 2.0) return 0.0;
    if (t >= t_gn3 + ramp / 2.0) return gn3_high;
    return gn3_high * (t - t_gn3 + ramp / 2.0) / ramp;
  endfunction

  // rising input: M3 off, then the legs remove the metered charge
  task automatic start_rise(input real t);
    rising = 1'b1;
    q_target = q_base + TRIM * q_unit;
    i_legs = q_target / t_meter;
    t_edge = t;
    t_legs = t + d_pon_rise + d_vgn2 + d_leg_start;
    if (returning && t_return_end + d_vgn2 + d_leg_start > t_legs) t_legs = t_return_end + d_vgn2 + d_leg_start;
    t_legs_end = t_legs + t_meter;
    t_gn3 = t + d_gn3_fall;
    removed = 0.0;
    legs_on = 1'b0;
    overhead_due = 1'b1;
    settled = 1'b0;
  endtask

  // falling input: the legs stop with PON, M5 returns gp6 and M3 turns on after the dead time
  task automatic start_fall(input real t);
    rising = 1'b0;
    t_edge = t;
    if (!legs_on && t + d_pon_fall <= t_legs) overhead_due = 1'b0;
    if (legs_on || t < t_legs) t_legs_end = t + d_pon_fall < t_legs_end ? t + d_pon_fall : t_legs_end;
    t_return_start = t + d_pon_fall + d_return_start;
    t_return_end = t + d_pon_fall + d_return_end;
    t_gn3 = t + d_gn3_rise;
    returning = 1'b1;
    vgs_return = -1.0;
    m3_on = 1'b1;
    settled = 1'b0;
  endtask

  // the next step ends at the next phase boundary, and never closer than the time precision
  function automatic real next_time(input real t);
    real next, soon;
    soon = t + 2e-12;
    // QVPP and the droop move only at steps, so the steps of a hold grow from the edge rather than starting at the longest
    if (settled) begin
      next = t + (t - t_edge) / 4.0;
      if (next > t + HOLD_STEP) next = t + HOLD_STEP;
      if (next < t + TAIL_STEP_MAX) next = t + TAIL_STEP_MAX;
      return next;
    end
    next = t + RAMP_STEP;
    if (!legs_on && !returning) begin
      next = t + (t - t_edge) / 4.0;
      if (next > t + TAIL_STEP_MAX) next = t + TAIL_STEP_MAX;
      if (next < t + RAMP_STEP) next = t + RAMP_STEP;
    end
    if (m3_on && t > t_gn3 - gn3_edge && t < t_gn3 + 2.0 * gn3_edge) next = t + RAMP_STEP;
    if (m3_on && soon < t_gn3 - gn3_edge && t_gn3 - gn3_edge < next) next = t_gn3 - gn3_edge;
    if (rising && soon < t_legs && t_legs < next) next = t_legs;
    if (rising && soon < t_gn3 && t_gn3 < next) next = t_gn3;
    if (legs_on && soon < t_legs_end && t_legs_end < next) next = t_legs_end;
    if (returning && soon < t_return_start && t_return_start < next) next = t_return_start;
    if (returning && soon < t_return_end && t_return_end < next) next = t_return_end;
    return next;
  endfunction

  task automatic advance(input real t);
    real step, current, gate, previous_vo, previous_vc, base;
    logic coupled;
    step = t - last;
    if (step < 0.0) step = 0.0;

    // gate return through M5
    if (returning && t >= t_return_start - 2e-12) begin
      if (vgs_return < 0.0) begin
        vgs_return = vgs;
        QVPP = QVPP + q_fall + c_fall * vgs;
      end
      vgs = t >= t_return_end - 2e-12 ? 0.0 : vgs_return * (t_return_end - t) / (t_return_end - t_return_start);
      if (t >= t_return_end - 2e-12) begin
        returning = 1'b0;
        droop = 0.0;
      end
    end

    // gate charge: the legs, the feedthrough from OUT, the leakage
    if (rising && t_gn3 <= t) m3_on = 1'b0;
    if (!legs_on && t >= t_legs - 2e-12 && t < t_legs_end - 2e-12 && !returning) begin
      legs_on = 1'b1;
      vgs_start = vgs;
      out_start = vo;
      removed = 0.0;
      droop = 0.0;
    end
    // only the part of the step after the legs started counts
    if (legs_on) begin
      removed = removed + i_legs * (t - (last > t_legs ? last : t_legs));
      if (removed > q_target) removed = q_target;
      if (t >= t_legs_end - 2e-12) legs_on = 1'b0;
    end
    if (rising && overhead_due && t >= t_legs_end - 2e-12) begin
      QVPP = QVPP + q_rise + c_rise * (vgs_start + (removed - c_gd * (VPP - out_start)) / c_gp6);
      overhead_due = 1'b0;
    end
    if (settled && rising) droop = droop + i_leak * step / c_hold;
    coupled = (legs_on || rising && t >= t_legs_end && !overhead_due) && !(returning && t >= t_return_start);
    base = vgs_start + (removed + c_gd * out_start) / c_gp6 - droop;
    // static current of the input's state, since OUT stays high after a hold has turned M6 off
    QVPP = QVPP + (rising ? i_static_high : i_static_low) * step;

    // load capacitor, then the pin
    previous_vc = vc;
    vc = vc + (vo - vc) * (1.0 - $exp(-step / (LOAD_RESISTANCE * CLOAD)));
    gate = gn3_at(t);
    gn3_gate = gate;
    previous_vo = vo;
    current = m6_current(vgs, VPP - vo);
    // once settled, OUT moves by microvolts a step, so the gate takes the last OUT rather than a joint solution
    if (coupled && settled) begin
      vgs = base - c_gd / c_gp6 * vo;
      if (vgs < 0.0) vgs = 0.0;
      vo = pin(vgs, gate, VPP, vc, ILOAD);
    end else if (coupled) begin
      vo = pin_coupled(base, c_gd / c_gp6, gate, VPP, vc, ILOAD);
      vgs = base - c_gd / c_gp6 * vo;
      if (vgs < 0.0) vgs = 0.0;
    end else vo = pin(vgs, gate, VPP, vc, ILOAD);

    // Charge through M6: with M3 off it is what the load capacitor and the sink took, which stays exact on the long
    // steps of an edge's tail, where the current at the step's start would overcount it.
    if (gate > vth3) QVPP = QVPP + (current + m6_current(vgs, VPP - vo)) / 2.0 * step;
    else if (vgs > vth6_sat) QVPP = QVPP + CLOAD * (vc - previous_vc) + ILOAD * step;

    // settled once the pin and the load capacitor have stopped
    if (!legs_on && !returning && !(rising && t < t_legs_end) && !(m3_on && t < t_gn3 + gn3_edge)
        && (vo - vc) < 1e-4 && (vc - vo) < 1e-4 && (vo - previous_vo) < 1e-4 && (previous_vo - vo) < 1e-4)
      settled = 1'b1;
    last = t;
  endtask

  task automatic publish();
    OUT = vo;
    gp6 = VPP - vgs;
    DROP_1MA = drop_at(vgs, 1e-3);
    if (!VALID || !defined) OUT_LOGIC = 1'bx;
    else if (vo > VPP / 2.0) OUT_LOGIC = 1'b1;
    else if (vo < VPP / 2.0) OUT_LOGIC = 1'b0;
  endtask

  // state while a supply is missing
  task automatic unpowered();
    VALID = 1'b0;
    powered = 1'b0;
    defined = 1'b0;
    vgs = 0.0;
    vo = 0.0;
    vc = 0.0;
    rising = 1'b0;
    legs_on = 1'b0;
    returning = 1'b0;
    overhead_due = 1'b0;
    m3_on = 1'b1;
    t_gn3 = -1.0;
    settled = 1'b1;
  endtask

  initial begin
    QVPP = 0.0;
    droop = 0.0;
    removed = 0.0;
    last = 0.0;
    t_legs = 0.0;
    t_legs_end = 0.0;
    unpowered();
    OUT = 0.0;
    OUT_LOGIC = 1'bx;
    gp6 = 0.0;
    DROP_1MA = 0.0;
  end

  logic in_seen;

  always begin
    fork
      #((next_time($realtime * 1e-9) - $realtime * 1e-9) * 1e9);
      @(IN or VDD or VDDL or VPP or ILOAD or CLOAD or TRIM);
    join_any
    disable fork;
    now = $realtime * 1e-9;

    // OUT is unknown until the three supplies are valid, then defined from IN low or from the first edge
    if (!supplies_valid()) begin
      unpowered();
      last = now;
      in_seen = IN;
      OUT = 0.0;
      OUT_LOGIC = 1'bx;
      gp6 = VPP;
      DROP_1MA = VPP;
    end else begin
      if (!powered) begin
        powered = 1'b1;
        VALID = 1'b1;
        defined = IN === 1'b0;
        last = now;
        in_seen = IN;
        settled = 1'b0;
      end
      if (VPP != vpp_seen || ILOAD != iload_seen || CLOAD != cload_seen) settled = 1'b0;
      vpp_seen = VPP;
      iload_seen = ILOAD;
      cload_seen = CLOAD;
      advance(now);
      if (IN !== in_seen) begin
        if (IN === 1'b1) start_rise(now);
        else if (IN === 1'b0) start_fall(now);
        defined = IN === 1'b1 || IN === 1'b0;
        in_seen = IN;
      end
      publish();
    end
  end

endmodule
