// Residual of the offset search against a behavioural channel, swept over the trim range.
`timescale 1ns / 1ps

module sar_residual_test;

  localparam real PERIOD_NS = 40.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       half, lna_en, cmp_clk_en, cmp_clk, done;

  sar_cal dut (.*);

  always #(PERIOD_NS / 2) clk = !clk;

  // BEHAVIOURAL CHANNEL
  // Output in mV: offset less the DAC, (2 code - 63) unit pairs of half a step each, and the
  // half-step cell, which sinks from the N side while half is high and from the P side after.
  real offset_mv;
  real step_mv;
  real output_mv;

  always @*
    output_mv = offset_mv - (2.0 * code - 63.0) * step_mv / 2.0
                - (half ? -step_mv / 4.0 : step_mv / 4.0);

  // The baseband poles keep the comparator input from moving within a few ns of a code change,
  // so the comparator sees the output through a transport delay.
  real delayed_mv;

  always @(output_mv) delayed_mv <= #5 output_mv;

  always @(posedge cmp_clk) cmp <= #1 (delayed_mv > 0.0);

  int failures = 0;
  int runs = 0;

  task automatic calibrate(input real offset, input real step, input string name);
    real residual;
    offset_mv = offset;
    step_mv = step;
    cal_en = 1'b0;
    repeat (3) @(posedge clk);
    #7 cal_en = 1'b1;
    @(posedge done);
    #5 residual = output_mv;
    runs++;
    // a tie at the comparator lands exactly on half a step, so allow for rounding only
    if (residual > step / 2.0 + 1e-9 || residual < -step / 2.0 - 1e-9 || lna_en !== 1'b1 || half !== 1'b0) begin
      failures++;
      $display("FAIL %s offset %0.4f mV step %0.2f mV: code %0d residual %0.4f mV", name, offset,
               step, code, residual);
    end else if (name != "") begin
      $display("pass %s offset %0.4f mV step %0.2f mV: code %0d residual %0.4f mV", name, offset,
               step, code, residual);
    end
  endtask

  initial begin
    offset_mv = 0.0;
    step_mv = 4.8;
    #1 rst_n = 1'b0;
    #12 rst_n = 1'b1;

    // named case: a plain six-decision search left -6.23 mV here
    calibrate(-9.4, 6.35, "truncation case");
    calibrate(-9.4, 4.8, "truncation case, final step");

    // sweep in sixteenths of a step over the whole trim range
    for (int k = -31 * 16; k <= 31 * 16; k++) calibrate(k * 4.8 / 16.0, 4.8, "");
    for (int k = -31 * 16; k <= 31 * 16; k++) calibrate(k * 6.35 / 16.0, 6.35, "");

    $display("sar_residual_test: %0d runs, %0d failures", runs, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
