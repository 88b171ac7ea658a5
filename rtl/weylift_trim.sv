`timescale 1ns/1ps

module weylift_trim #(
  parameter int CHANNELS = 1
) (
  input  logic                  clk,
  input  logic                  rst_n,
  // one load a channel, and one code bus that every channel shares
  input  logic [CHANNELS-1:0]   load,
  input  logic [2:0]            code,
  output logic [3*CHANNELS-1:0] trim
);

  // The reset is asynchronous, so that TRIM holds code 0, the lowest gate drive,
  // from power-up on, before the first clock edge.
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        trim[3*channel +: 3] <= 3'd0;
      else if (load[channel])
        trim[3*channel +: 3] <= code;
    end
  end

endmodule
