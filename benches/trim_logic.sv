`timescale 1ns/1ps

module trim_logic;

  // the flow's 10 MHz configuration clock
  localparam real CLOCK_PERIOD = 100.0;

  // IN edges, ns
  localparam real IN_HIGH = 3000.0;
  localparam real IN_LOW = 3000.0;
  localparam real SETTLE = 2000.0;

  // gp6 levels, V
  localparam real SAME_LEVEL = 0.005;
  localparam real STEP_MIN = 0.1;
  localparam real STEP_MAX = 0.6;

  localparam int RANDOM_CYCLES = 200;
  localparam int SEED = 20240611;

  logic clk = 1'b0;
  logic rst_n;
  logic load;
  logic [2:0] code;
  logic [2:0] trim;

  logic in_pin = 1'b0;
  real vdd = 0.0;
  real vddl = 0.0;
  real vpp = 0.0;
  real iload = 0.0;
  real cload = 20e-12;
  real out, gp6, qvpp;
  logic out_logic, valid;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;
  real level [0:7];
  logic [2:0] expected;
  int seed = SEED;
  logic [2:0] order [0:5] = '{3'd6, 3'd1, 3'd4, 3'd7, 3'd0, 3'd5};

  weylift_trim #(.CHANNELS(1)) register (
    .clk(clk), .rst_n(rst_n), .load(load), .code(code), .trim(trim)
  );

  weylift macro (
    .IN(in_pin), .TRIM(trim), .VDD(vdd), .VDDL(vddl), .VPP(vpp), .ILOAD(iload), .CLOAD(cload),
    .OUT(out), .OUT_LOGIC(out_logic), .VALID(valid), .gp6(gp6), .QVPP(qvpp)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  task automatic check(input logic pass, input string what);
    checks++;
    if (pass !== 1'b1) begin
      failures++;
      $display("trim_logic: fail at %t, %s", $realtime, what);
    end
  endtask

  task automatic check_trim(input logic [2:0] want, input string where);
    check(trim === want, $sformatf("%s, TRIM %b where %b was written", where, trim, want));
  endtask

  task automatic check_level(input int index, input string where);
    check(gp6 > level[index] - SAME_LEVEL && gp6 < level[index] + SAME_LEVEL,
          $sformatf("%s, gp6 %.4f V where code %0d gave %.4f V", where, gp6, index, level[index]));
  endtask

  // every output must be known in and after reset
  task automatic count_unknowns(input string where);
    int unknown;
    unknown = 0;
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if ($isunknown(trim[bit_index])) unknown++;
    if ($isunknown(valid)) unknown++;
    if (valid === 1'b1 && $isunknown(out_logic)) unknown++;
    checks++;
    if (unknown > 0) begin
      reset_unknowns += unknown;
      $display("trim_logic: %0d unknown outputs at %t, %s", unknown, $realtime, where);
    end
  endtask

  // inputs change on the falling clock edge, and are checked just after the rising one
  task automatic write_code(input logic [2:0] value);
    @(negedge clk);
    load = 1'b1;
    code = value;
    @(posedge clk);
    #1;
    check_trim(value, "load");
    @(negedge clk);
    load = 1'b0;
    code = ~value;
    @(posedge clk);
    #1;
    check_trim(value, "held after load");
  endtask

  task automatic rising_edge(output real settled);
    in_pin = 1'b1;
    #(SETTLE);
    check(out_logic === 1'b1, "OUT high after a rising edge");
    check(gp6 > 0.0 && gp6 < vpp, $sformatf("gp6 %.4f V inside the rails", gp6));
    settled = gp6;
    #(IN_HIGH - SETTLE);
  endtask

  task automatic falling_edge();
    in_pin = 1'b0;
    #(SETTLE);
    check(out_logic === 1'b0, "OUT low after a falling edge");
    check(gp6 > vpp - SAME_LEVEL, $sformatf("gp6 %.4f V back at VPP with IN low", gp6));
    #(IN_LOW - SETTLE);
  endtask

  task automatic pulse(output real settled);
    rising_edge(settled);
    falling_edge();
  endtask

  task automatic pulse_expect(input int index, input string where);
    real settled;
    rising_edge(settled);
    check_level(index, where);
    falling_edge();
  endtask

  initial begin
    real settled;

    $timeformat(-9, 1, " ns", 0);

    // power-up reset, with load and code unknown and the clock running
    load = 1'bx;
    code = 3'bx;
    #1;
    rst_n = 1'b0;
    #1;
    count_unknowns("reset asserted before the first clock edge");
    check_trim(3'd0, "reset asserted before the first clock edge");
    #48;
    vdd = 1.8;
    vddl = 5.0;
    vpp = 7.5;
    load = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1;
      count_unknowns("in reset");
      check_trim(3'd0, "in reset with load high");
    end
    check(valid === 1'b1, "VALID with the supplies up");
    @(negedge clk);
    load = 1'b0;
    code = 3'd0;
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1;
      count_unknowns("after reset");
      check_trim(3'd0, "after reset");
    end

    // code 0 after reset, and each higher code deeper at the next rising edge
    pulse(level[0]);
    for (int index = 1; index < 8; index++) begin
      rising_edge(settled);
      check_level(index - 1, "before the new code");
      write_code(3'(index));
      check_level(index - 1, "new code written with IN high");
      falling_edge();
      rising_edge(level[index]);
      check(level[index] < level[index - 1] - STEP_MIN && level[index] > level[index - 1] - STEP_MAX,
            $sformatf("code %0d gp6 %.4f V, code %0d %.4f V, not one step deeper",
                      index, level[index], index - 1, level[index - 1]));
      falling_edge();
    end

    for (int index = 0; index < 8; index++)
      $display("trim_logic: code %0d, gp6 %.4f V, VPP minus gp6 %.4f V", index, level[index], vpp - level[index]);

    // every code again, downwards
    for (int index = 6; index >= 0; index--) begin
      write_code(3'(index));
      pulse_expect(index, "code written downwards");
    end

    // load held low
    write_code(3'd3);
    @(negedge clk);
    for (int cycle = 0; cycle < 16; cycle++) begin
      code = cycle[2:0];
      @(posedge clk);
      #1;
      check_trim(3'd3, "load held low");
      @(negedge clk);
    end
    pulse_expect(3, "load held low");

    // back-to-back loads
    @(negedge clk);
    load = 1'b1;
    foreach (order[position]) begin
      code = order[position];
      @(posedge clk);
      #1;
      check_trim(order[position], "back-to-back load");
      @(negedge clk);
    end
    load = 1'b0;
    pulse_expect(5, "after back-to-back loads");

    // reset between clock edges, with IN high and a load pending
    write_code(3'd6);
    rising_edge(settled);
    check_level(6, "before reset");
    @(posedge clk);
    #30;
    rst_n = 1'b0;
    load = 1'b1;
    code = 3'd7;
    #1;
    count_unknowns("reset asserted between edges");
    check_trim(3'd0, "reset asserted between edges");
    repeat (3) begin
      @(posedge clk);
      #1;
      count_unknowns("in reset with load high");
      check_trim(3'd0, "in reset with load high");
    end
    check_level(6, "reset with IN high");
    @(negedge clk);
    load = 1'b0;
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    count_unknowns("after the second reset");
    check_trim(3'd0, "after the second reset");
    falling_edge();
    pulse_expect(0, "after the second reset");

    // random loads against a reference, with a seeded generator
    expected = 3'd0;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      load = ($random(seed) & 3) == 0;
      code = $random(seed);
      @(posedge clk);
      if (load) expected = code;
      #1;
      check_trim(expected, "random load");
      if (cycle % 50 == 49) begin
        @(negedge clk);
        load = 1'b0;
        pulse_expect(expected, "random load");
      end
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #20_000_000;
    $fatal(1, "trim_logic: the bench did not finish in 20 ms");
  end

endmodule
