`timescale 1ns/100ps

module adc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal,
  input  logic [13:0] therm,
  output logic        a_smp, a_top, az, a_hold, a_rst,
  output logic        b_smp, b_tie, b_hold, b_rst,
  output logic        cmp,
  output logic        cs, c1, c2, ev, eaz, upd,
  output logic        ovr, ovp, ovn,
  output logic [9:0]  code,
  output logic        valid
);

  logic [4:0] tick;
  logic       conv_frame;

  adc_ctrl ctrl (
    .clk, .rst_n, .cal, .tick, .conv_frame,
    .a_smp, .a_top, .az, .a_hold, .a_rst,
    .b_smp, .b_tie, .b_hold, .b_rst,
    .cmp, .cs, .c1, .c2, .ev, .eaz, .upd,
    .ovr, .ovp, .ovn
  );

  adc_decode decode (
    .clk, .rst_n, .tick, .conv_frame, .therm, .code, .valid
  );

endmodule
