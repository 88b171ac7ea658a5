`timescale 1ns/1ps

module model_test;
  logic in = 1'b0;
  logic [2:0] trim;
  real vdd = 0.0, vddl = 0.0, vpp = 0.0, iload = 0.0, cload = 20e-12;
  real out, gp6, qvpp, drop;
  logic out_logic, valid;
  integer code, high_at_power_up = 0;
  real rise_time = -1.0, fall_time = -1.0, last_time = 0.0, last_out = 0.0, edge_time;
  real charge_start, charge_time, drive, droop_start, droop_time;

  weylift dut (
    .IN(in), .TRIM(trim), .VDD(vdd), .VDDL(vddl), .VPP(vpp), .ILOAD(iload), .CLOAD(cload),
    .OUT(out), .OUT_LOGIC(out_logic), .VALID(valid), .gp6(gp6), .QVPP(qvpp), .DROP_1MA(drop)
  );

  // every step of the model, since OUT may rest between steps before it moves
  always @(dut.last) begin
    if (last_out < 4.5 && out >= 4.5 && rise_time < 0.0) rise_time = last_time + (4.5 - last_out) / (out - last_out) * ($realtime - last_time) - edge_time;
    if (last_out > 4.5 && out <= 4.5 && fall_time < 0.0) fall_time = last_time + (last_out - 4.5) / (last_out - out) * ($realtime - last_time) - edge_time;
    last_time = $realtime;
    last_out = out;
  end

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "give +code=");
    void'($value$plusargs("high=%d", high_at_power_up));
    trim = code[2:0];
    in = high_at_power_up != 0;
    #100 $display("unknown_before_supplies = %0d", out_logic === 1'bx && valid === 1'b0);
    vdd = 1.8;
    vddl = 5.0;
    vpp = 9.0;
    #100 $display("valid = %0d", valid);
    $display("unknown_after_supplies = %0d", out_logic === 1'bx);
    if (high_at_power_up != 0) begin
      #1000 in = 1'b0;
      #1000 $display("defined_after_edge = %0d", out_logic === 1'b0);
      $finish;
    end

    // a cycle at 100 kHz, the charge taken from 0.5 us before it
    // QVPP moves at the model's steps, so it is read at the model's step on an edge or the first one after a moment
    #10300 edge_time = $realtime;
    in = 1'b1;
    @(dut.last) charge_start = qvpp;
    charge_time = $realtime;
    #2000 drive = vpp - gp6;
    $display("out_logic_high = %0d", out_logic === 1'b1);
    #3000 edge_time = $realtime;
    in = 1'b0;
    #8 $display("gp6_returned_v = %.6g", vpp - gp6);
    #4992 @(dut.last) $display("charge_pc = %.6g", (qvpp - charge_start) * 1e12);
    $display("charge_low_us = %.6g", ($realtime - edge_time) * 1e-3);
    $display("out_logic_low = %0d", out_logic === 1'b0);
    $display("drive_v = %.6g", drive);
    $display("rise_ns = %.6g", rise_time);
    $display("fall_ns = %.6g", fall_time);

    // a 10 ms hold
    in = 1'b1;
    #3000 @(dut.last) droop_start = vpp - gp6;
    droop_time = $realtime;
    #10e6 @(dut.last) $display("droop_mv_ms = %.6g", (droop_start - (vpp - gp6)) * 1e3 / (($realtime - droop_time) * 1e-6));
    $display("drop_mv = %.6g", drop * 1e3);
    iload = 1e-3;
    #2000 $display("out_drop_mv = %.6g", (vpp - out) * 1e3);
    $finish;
  end
endmodule
