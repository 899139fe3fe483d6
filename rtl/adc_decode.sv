`timescale 1ns/100ps

module adc_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  tick,
  input  logic        conv_frame,
  input  logic [13:0] therm,
  output logic [9:0]  code,
  output logic        valid
);

  // thermometer to decision, bubble tolerant
  function automatic logic signed [4:0] decision(input logic [13:0] levels);
    logic [3:0] ones;
    ones = '0;
    for (int k = 0; k < 14; k++) ones += {3'b000, levels[k]};
    return $signed({1'b0, ones}) - 5'sd7;
  endfunction

  localparam logic [4:0] LAST = 5'd19;

  logic signed [4:0]  d1, d2, d3;
  logic               d1_conv;
  logic signed [11:0] sum;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d1 <= '0;
      d2 <= '0;
      d3 <= '0;
      d1_conv <= 1'b0;
    end else begin
      // each decision is taken on the last rising edge before the comparators fire again
      if (tick == 5'd14) begin
        d1 <= decision(therm);
        d1_conv <= conv_frame;
      end
      if (tick == LAST) d2 <= decision(therm);
      if (tick == 5'd0)  d3 <= decision(therm);
    end

  // correction adder
  assign sum = 12'sd512 + 12'sd64 * d1 + 12'sd8 * d2 + d3;

  // output register, code and valid in tick 2
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else if (tick == 5'd1) begin
      code  <= (sum < 0) ? 10'd0 : (sum > 12'sd1023) ? 10'd1023 : sum[9:0];
      valid <= d1_conv;
    end else begin
      valid <= 1'b0;
    end

endmodule
