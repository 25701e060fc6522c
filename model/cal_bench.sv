// Runs many offset calibrations of the channel model with the search logic and records each one.
`timescale 1ns / 1ps

module cal_bench;

  localparam real PERIOD_NS = 40.0;

  // RUN SETTINGS
  // Offsets are drawn uniformly over +-offset_span_mv and added to the model's own offset_mv.
  integer calibrations = 100;
  /* verilator lint_off UNUSEDSIGNAL */
  integer draw_seed = 1;              // read by $dist_uniform, which the lint does not count
  /* verilator lint_on UNUSEDSIGNAL */
  real    offset_span_mv = 140.0;
  real    settle_ns = 60.0;
  real    window_ns = 200.0;
  string  output_file = "model_cal.txt";

  logic       clk;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp;
  logic [5:0] code;
  logic       half, lna_en, cmp_clk, done;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       cmp_clk_en;             // the gated clock is used, its enable only inside the logic
  /* verilator lint_on UNUSEDSIGNAL */

  real rf_i = 0.0;
  real rf_q = 0.0;
  real offset_v = 0.0;
  real bb_v;

  sar_cal logic_under_test (.*);
  rx_i_model channel (.*);

  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = !clk;
  end

  // RESIDUAL
  // Mean of BBOUT over a window, sampled at the model's step.
  task automatic average(input real length_ns, output real mean_v);
    real sum;
    integer count;
    sum = 0.0;
    count = 0;
    repeat ($rtoi(length_ns / 0.25)) begin
      #0.25;
      sum += bb_v;
      count++;
    end
    mean_v = sum / count;
  endtask

  integer handle;

  initial begin
    real offset_mv, residual_v, start_ns, time_ns;
    integer offset_draw;
    void'($value$plusargs("calibrations=%d", calibrations));
    void'($value$plusargs("draw_seed=%d", draw_seed));
    void'($value$plusargs("offset_span_mv=%f", offset_span_mv));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("window_ns=%f", window_ns));
    void'($value$plusargs("output=%s", output_file));

    handle = $fopen(output_file, "w");
    if (handle == 0) begin
      $display("cal_bench: cannot open %s", output_file);
      $fatal(1);
    end
    $fdisplay(handle, "offset_mv code residual_mv cal_time_ns");

    #1 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    for (int run = 0; run < calibrations; run++) begin
      offset_draw = $dist_uniform(draw_seed, -1000000, 1000000);
      offset_mv = offset_span_mv * offset_draw / 1.0e6;
      offset_v = offset_mv * 1.0e-3;
      // enable 7 ns after an edge, then wait for the output to settle at the new offset
      repeat (4) @(posedge clk);
      #7;
      start_ns = $realtime;
      cal_en = 1'b1;
      @(posedge done);
      time_ns = $realtime - start_ns;
      #(settle_ns);
      average(window_ns, residual_v);
      $fdisplay(handle, "%.6f %0d %.6f %.3f", offset_mv, code, residual_v * 1.0e3, time_ns);
      cal_en = 1'b0;
    end

    $fclose(handle);
    $display("cal_bench: %0d calibrations", calibrations);
    $finish;
  end

endmodule
