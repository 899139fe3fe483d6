`timescale 1ns/100ps

// d_cosim takes one input and one output vector; the first net listed on the
// SPICE line is the most significant bit
module adc_cosim (
  input  logic [16:0] din,
  output logic [29:0] dout
);

  adc_logic logic_core (
    .clk   (din[16]),
    .rst_n (din[15]),
    .cal   (din[14]),
    .therm (din[13:0]),
    .a_smp (dout[29]), .a_top (dout[28]), .az (dout[27]), .a_hold (dout[26]), .a_rst (dout[25]),
    .b_smp (dout[24]), .b_tie (dout[23]), .b_hold (dout[22]), .b_rst (dout[21]),
    .cmp   (dout[20]),
    .cs    (dout[19]), .c1 (dout[18]), .c2 (dout[17]), .ev (dout[16]), .eaz (dout[15]), .upd (dout[14]),
    .ovr   (dout[13]), .ovp (dout[12]), .ovn (dout[11]),
    .code  (dout[10:1]),
    .valid (dout[0])
  );

endmodule
