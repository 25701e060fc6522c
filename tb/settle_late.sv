// The search logic with a first synchroniser flop that resolves a period late, for the settling bench.
`timescale 1ns / 1ps

module sar_cal_late (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       half,
  output logic       lna_en,
  output logic       cmp_clk_en,
  output logic       cmp_clk,
  output logic       done
);

  logic lna_en_on_time;
  logic lna_en_late;

  sar_cal logic_under_test (.clk, .rst_n, .cal_en, .cmp, .code, .half, .lna_en(lna_en_on_time), .cmp_clk_en,
                            .cmp_clk, .done);

  // LATE RESOLUTION
  // The LNA turns off an edge after the first flop should have turned it off, at E1 with the start
  // code, and comes back at E8 as before.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) lna_en_late <= 1'b1;
    else        lna_en_late <= lna_en_on_time;

  assign lna_en = lna_en_on_time || lna_en_late;

endmodule
