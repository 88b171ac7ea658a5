`timescale 1ns/1ps

module energy_record;
  logic in = 1'b0;
  logic [2:0] trim = 3'd0;
  real vdd = 0.0, vddl = 0.0, vpp = 0.0, iload = 0.0, cload = 20e-12;
  real vdd_set, vddl_set, vpp_set;
  real out, gp6, qvpp, drop;
  logic out_logic, valid;
  integer code, edges, seed, file;
  string mode, path;

  weylift dut (
    .IN(in), .TRIM(trim), .VDD(vdd), .VDDL(vddl), .VPP(vpp), .ILOAD(iload), .CLOAD(cload),
    .OUT(out), .OUT_LOGIC(out_logic), .VALID(valid), .gp6(gp6), .QVPP(qvpp), .DROP_1MA(drop)
  );

  localparam real SHORTEST = 5e3;
  localparam real LONGEST = 50e6;
  localparam real SETTLE = 2e3;
  localparam int HOLD_EVERY = 997;

  function automatic real uniform();
    return ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  // QVPP and gp6 move at the model's steps, and the model steps on every edge, charge_at_edge the edge's own charge
  task automatic toggle(output real charge_at_edge);
    in = ~in;
    @(dut.last) charge_at_edge = qvpp;
  endtask

  task automatic wait_until(input real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  task automatic read_after(input real moment);
    wait_until(moment);
    @(dut.last);
  endtask

  // random toggling, each half period log-uniform from 5 us to 50 ms, and every 997th one a hold of 1 to 4 s
  task automatic record();
    real half, start, charge_at_edge, after, drive_start;
    for (int k = 0; k < edges; k++) begin
      half = (k % HOLD_EVERY == HOLD_EVERY - 1) ? (1 + k / HOLD_EVERY % 4) * 1e9 : SHORTEST * $exp(uniform() * $ln(LONGEST / SHORTEST));
      start = $realtime;
      toggle(charge_at_edge);
      read_after(start + SETTLE);
      after = qvpp;
      drive_start = vpp - gp6;
      wait_until(start + half);
      read_after($realtime);
      $fdisplay(file, "%0d %.9g %0d %.6g %.9g %.6g %.6g %.9g", k, start * 1e-9, in, (after - charge_at_edge) * 1e12, half * 1e-9,
                drive_start, vpp - gp6, qvpp);
    end
  endtask

  // the average power at each toggle rate, over whole cycles after the first
  task automatic rates();
    real rate, period, first, last_charge, start;
    int cycles;
    for (int step = 0; step <= 10; step++) begin
      rate = (step % 2 == 0 ? 1.0 : 3.0) * 10.0 ** (step / 2);
      period = 1e9 / rate;
      cycles = rate < 10.0 ? 3 : 20;
      start = $realtime;
      toggle(first);
      wait_until(start + period / 2.0);
      toggle(first);
      wait_until(start + period);
      toggle(first);
      start = $realtime;
      for (int c = 0; c < cycles; c++) begin
        wait_until(start + (c + 0.5) * period);
        toggle(last_charge);
        wait_until(start + (c + 1) * period);
        toggle(last_charge);
      end
      $fdisplay(file, "%.6g %.9g %.9g", rate, (last_charge - first) * vpp / (cycles * period * 1e-9), (last_charge - first) / cycles * 1e12);
      wait_until($realtime + period / 2.0);
      in = 1'b0;
      wait_until($realtime + 1e6);
    end
  endtask

  // one rising edge and a hold until M6 gives 250 mV at 1 mA, or 1000 s
  task automatic hold();
    real start, drive;
    in = 1'b1;
    start = $realtime;
    read_after(start + SETTLE);
    drive = vpp - gp6;
    while (drop < 0.25 && $realtime - start < 1e12) @(dut.last);
    $fdisplay(file, "%.9g %.6g %.6g %.6g", ($realtime - start) * 1e-9, drive, vpp - gp6, drop * 1e3);
  endtask

  initial begin
    if (!$value$plusargs("vdd=%f", vdd_set) || !$value$plusargs("vddl=%f", vddl_set) || !$value$plusargs("vpp=%f", vpp_set)
        || !$value$plusargs("code=%d", code) || !$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path))
      $fatal(1, "energy_record: give +vdd= +vddl= +vpp= +code= +mode= and +out=");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("edges=%d", edges)) edges = 100000;
    trim = code[2:0];
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "energy_record: cannot write %s", path);

    #10e3;
    vdd = vdd_set;
    vddl = vddl_set;
    vpp = vpp_set;
    #10e3;

    if (mode == "record") record();
    else if (mode == "rates") rates();
    else if (mode == "hold") hold();
    else $fatal(1, "energy_record: no mode %s", mode);
    $fclose(file);
    $finish;
  end
endmodule
