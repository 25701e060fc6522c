// Counts the model comparator's decisions on a fixed level, so its noise sigma has a known answer.
`timescale 1ns / 1ps

module model_decision_test;

  localparam real PERIOD_NS = 40.0;

  integer strobes = 4000;
  real    level_mv = 1.0;

  real        rf_i = 0.0;
  real        rf_q = 0.0;
  real        offset_v;
  logic       lna_en = 1'b0;
  logic [5:0] code = 6'd32;
  logic       half = 1'b0;
  logic       cmp_clk = 1'b0;
  real        bb_v;
  logic       cmp;

  rx_i_model channel (.*);

  initial begin
    integer highs;
    void'($value$plusargs("strobes=%d", strobes));
    void'($value$plusargs("level_mv=%f", level_mv));
    offset_v = level_mv * 1.0e-3;
    highs = 0;

    // The level settles through the four poles before the first strobe.
    #500;
    repeat (strobes) begin
      cmp_clk = 1'b1;
      #(PERIOD_NS / 2);
      highs += cmp;
      cmp_clk = 1'b0;
      #(PERIOD_NS / 2);
    end
    $display("level_mv = %0.6f", bb_v * 1.0e3);
    $display("strobes = %0d", strobes);
    $display("highs = %0d", highs);
    $finish;
  end

endmodule
