`timescale 1ns/1ps

// the part deck's input, load and hold, on the model
module model_check_bench;
  logic in = 1'b0;
  logic [2:0] trim = 3'd0;
  real vdd = 0.0, vddl = 0.0, vpp = 0.0, iload = 0.0, cload = 20e-12;
  real vdd_set, vddl_set, vpp_set;
  real out, gp6, qvpp, drop;
  logic out_logic, valid;
  integer code;

  weylift dut (
    .IN(in), .TRIM(trim), .VDD(vdd), .VDDL(vddl), .VPP(vpp), .ILOAD(iload), .CLOAD(cload),
    .OUT(out), .OUT_LOGIC(out_logic), .VALID(valid), .gp6(gp6), .QVPP(qvpp), .DROP_1MA(drop)
  );

  // OUT's crossings of VPP/2, interpolated between the model's steps
  real last_time = 0.0, last_out = 0.0;
  real rises[$], falls[$];
  // every step of the model, since OUT may rest between steps before it moves
  always @(dut.last) begin
    if (last_out < vpp / 2.0 && out >= vpp / 2.0)
      rises.push_back(last_time + (vpp / 2.0 - last_out) / (out - last_out) * ($realtime - last_time));
    if (last_out > vpp / 2.0 && out <= vpp / 2.0)
      falls.push_back(last_time + (last_out - vpp / 2.0) / (last_out - out) * ($realtime - last_time));
    last_time = $realtime;
    last_out = out;
  end

  // gate drive over the hold, at the model's own steps
  real droop_start_time = -1.0, droop_start = 0.0, droop_end_time = 0.0, droop_end = 0.0;
  always @(gp6) begin
    if ($realtime >= 70e3 + 200e3 && droop_start_time < 0.0) begin
      droop_start_time = $realtime;
      droop_start = vpp - gp6;
    end
    droop_end_time = $realtime;
    droop_end = vpp - gp6;
  end

  real edge_in[$];
  real rise_charge[$];
  task automatic pulse(input real rise_ns, input real high_ns);
    #(rise_ns - $realtime);
    in = 1'b1;
    edge_in.push_back($realtime);
    // QVPP moves at the model's steps, and the model steps on every edge
    @(dut.last) rise_charge.push_back(qvpp);
    #(high_ns);
    in = 1'b0;
    edge_in.push_back($realtime);
  endtask

  function automatic real delay_after(input real moment, input logic rising);
    if (rising) begin
      foreach (rises[k]) if (rises[k] > moment) return rises[k] - moment;
    end else begin
      foreach (falls[k]) if (falls[k] > moment) return falls[k] - moment;
    end
    return -1.0;
  endfunction

  real charge_start, charge_stop, drive_after;
  real rise_delay, fall_delay, delay;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd_set) || !$value$plusargs("vddl=%f", vddl_set)
        || !$value$plusargs("vpp=%f", vpp_set) || !$value$plusargs("code=%d", code))
      $fatal(1, "model_check_bench: give +vdd= +vddl= +vpp= and +code=");
    trim = code[2:0];

    #10e3;
    vdd = vdd_set;
    vddl = vddl_set;
    vpp = vpp_set;

    // the tester's slot
    #(20e3 - $realtime);
    in = 1'b1;
    #500 iload = 1e-3;
    #(30.5e3 - $realtime) iload = 0.0;
    #(30.6e3 - $realtime) in = 1'b0;

    // three cycles at 100 kHz
    pulse(40e3, 5e3);
    pulse(50e3, 5e3);
    fork
      pulse(60e3, 5e3);
      #(62e3 - $realtime) drive_after = vpp - gp6;
    join

    // the hold at 1 mA, whose edge closes the third cycle
    #(70e3 - $realtime) in = 1'b1;
    @(dut.last) charge_stop = qvpp;
    charge_start = rise_charge[2];
    #500 iload = 1e-3;
    #(10.07e6 - $realtime);

    rise_delay = 0.0;
    fall_delay = 0.0;
    for (int k = 2; k < 6; k += 2) begin
      delay = delay_after(edge_in[k], 1'b1);
      if (delay < 0.0) $fatal(1, "model_check_bench: OUT did not rise after the edge at %0.1f ns", edge_in[k]);
      if (delay > rise_delay) rise_delay = delay;
      delay = delay_after(edge_in[k + 1], 1'b0);
      if (delay < 0.0) $fatal(1, "model_check_bench: OUT did not fall after the edge at %0.1f ns", edge_in[k + 1]);
      if (delay > fall_delay) fall_delay = delay;
    end
    if (droop_start_time < 0.0 || droop_end_time <= droop_start_time) $fatal(1, "model_check_bench: no gp6 step in the hold");

    $display("model_tpd_rise_ns = %.6g", rise_delay);
    $display("model_tpd_fall_ns = %.6g", fall_delay);
    $display("model_drive_v = %.6g", drive_after);
    $display("model_overhead_pc = %.6g", (charge_stop - charge_start - cload * vpp) * 1e12);
    $display("model_droop_mv_ms = %.6g", (droop_start - droop_end) / (droop_end_time - droop_start_time) * 1e9);
    $display("model_drop_mv = %.6g", (vpp - out) * 1e3);
    $finish;
  end
endmodule
