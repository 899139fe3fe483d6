`timescale 1ns/100ps

module adc_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  output logic [4:0] tick,
  output logic       conv_frame,
  output logic       a_smp, a_top, az, a_hold, a_rst,
  output logic       b_smp, b_tie, b_hold, b_rst,
  output logic       cmp,
  output logic       cs, c1, c2, ev, eaz, upd,
  output logic       ovr, ovp, ovn
);

  localparam logic [4:0] LAST = 5'd19;

  typedef enum logic [1:0] {CONVERT, FIRST, SECOND} mode_t;

  mode_t      mode, mode_next;
  logic [4:0] tick_next;
  logic       cal_meta, cal_sync, cal_prev, cal_rose, rose_now;

  // cal synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {cal_meta, cal_sync, cal_prev} <= '0;
    else        {cal_meta, cal_sync, cal_prev} <= {cal, cal_meta, cal_sync};

  // a rise of cal inside a frame restarts the pairing
  assign rose_now = cal_rose || (cal_sync && !cal_prev);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                     cal_rose <= 1'b0;
    else if (tick == LAST)          cal_rose <= 1'b0;
    else if (cal_sync && !cal_prev) cal_rose <= 1'b1;

  // frame counter and mode
  assign tick_next = (tick == LAST) ? 5'd0 : tick + 5'd1;

  always_comb
    if (tick != LAST)                    mode_next = mode;
    else if (!cal_sync)                  mode_next = CONVERT;
    else if (mode == FIRST && !rose_now) mode_next = SECOND;
    else                                 mode_next = FIRST;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tick <= LAST;
      mode <= CONVERT;
    end else begin
      tick <= tick_next;
      mode <= mode_next;
    end

  assign conv_frame = (mode == CONVERT);

  // Every phase is a rising-edge register (whole ticks) ANDed with a
  // falling-edge register (from the middle of a tick), so that each edge of
  // the phase table lands on the clock edge that it names.
  logic [4:0] t;
  logic       convert_next, first_next, second_next;
  logic       r_az, r_bridge, r_hold_a, r_rst_a, r_rst_b, r_tie_b, r_hold_b, r_cmp;
  logic       r_eaz, r_ev, r_upd;

  assign t            = tick_next;
  assign convert_next = (mode_next == CONVERT);
  assign first_next   = (mode_next == FIRST);
  assign second_next  = (mode_next == SECOND);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {r_az, r_bridge, r_hold_a, r_rst_a, r_rst_b, r_tie_b, r_hold_b, r_cmp} <= '0;
      {r_eaz, r_ev, r_upd} <= '0;
    end else begin
      r_az     <= (t <= 5'd7);
      r_bridge <= (t == 5'd15);
      r_hold_a <= (t >= 5'd9) && (t <= 5'd15);
      r_rst_a  <= (t >= 5'd16);
      r_rst_b  <= (t >= 5'd1) && (t <= 5'd7);
      r_tie_b  <= (t >= 5'd1) && (t <= 5'd14);
      // bank B still holds D2 into tick 0 of the next frame
      r_hold_b <= (t >= 5'd16) ? convert_next : (t == 5'd0) && (mode == CONVERT);
      r_cmp    <= (t == 5'd0) || (t == 5'd8) || (t == 5'd15);
      r_eaz    <= first_next || (second_next && t <= 5'd15);
      r_ev     <= second_next && (t >= 5'd16);
      r_upd    <= second_next && (t >= 5'd17);
    end

  logic f_smp, f_top, f_az, f_bridge, f_hold_a, f_smp_b, f_hold_b, f_cmp;
  logic f_cs, f_c1, f_c2, f_eaz, f_ev, f_upd, f_ovr, f_ovp, f_ovn;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      {f_smp, f_top, f_az, f_bridge, f_hold_a, f_smp_b, f_hold_b, f_cmp} <= '0;
      {f_cs, f_c1, f_c2, f_eaz, f_ev, f_upd, f_ovr, f_ovp, f_ovn} <= '0;
    end else begin
      f_smp    <= (tick <= 5'd7) && (mode == CONVERT);
      f_top    <= (tick <= 5'd14);
      f_az     <= (tick <= 5'd7);
      f_bridge <= (tick == 5'd15);
      f_hold_a <= (tick >= 5'd8) && (tick <= 5'd14);
      f_smp_b  <= (tick >= 5'd8) && (tick <= 5'd14) && (mode == CONVERT);
      f_hold_b <= (tick >= 5'd15);
      f_cmp    <= (tick == 5'd19) || (tick == 5'd7) || (tick == 5'd14);
      f_cs     <= (tick <= 5'd7) && (mode != CONVERT);
      f_c1     <= (tick >= 5'd8) && (tick <= 5'd14) && (mode == FIRST);
      f_c2     <= (tick >= 5'd8) && (tick <= 5'd14) && (mode == SECOND);
      f_eaz    <= (mode != CONVERT);
      f_ev     <= (tick >= 5'd16) && (mode == SECOND);
      f_upd    <= (tick >= 5'd16) && (tick <= 5'd18) && (mode == SECOND);
      f_ovr    <= (mode != CONVERT);
      f_ovp    <= (tick <= 5'd7) && (mode == FIRST);
      f_ovn    <= (tick <= 5'd7) && (mode == SECOND);
    end

  assign a_smp  = f_smp;
  assign a_top  = f_top;
  // between bank A letting go at F(15) and bank B taking over at R(16) the
  // OTA would run open loop and drag its inputs; auto-zero holds it instead
  assign az     = (f_az & r_az) | (f_bridge & r_bridge);
  assign a_hold = f_hold_a & r_hold_a;
  assign a_rst  = r_rst_a;
  assign b_rst  = r_rst_b;
  assign b_tie  = r_tie_b;
  assign b_smp  = f_smp_b;
  assign b_hold = f_hold_b & r_hold_b;
  assign cmp    = f_cmp & r_cmp;
  assign cs     = f_cs;
  assign c1     = f_c1;
  assign c2     = f_c2;
  assign eaz    = f_eaz & r_eaz;
  assign ev     = f_ev & r_ev;
  assign upd    = f_upd & r_upd;
  // The override moves on F(0), not R(0): after a conversion frame bank B
  // holds D2 on the DAC until F(0), while the last D3 is still being decided.
  assign ovr    = f_ovr;
  assign ovp    = f_ovp;
  assign ovn    = f_ovn;

endmodule
