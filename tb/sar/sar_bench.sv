`timescale 1ns / 1ps

module sar_bench;

  localparam real PERIOD_NS = 40.0;
  localparam real TIME_TOLERANCE_NS = 0.0005;
  localparam real LEVEL_TOLERANCE_MV = 0.01;
  localparam int  PRINT_LIMIT = 40;

  // DUT AND CHANNEL
  logic       clk;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp;
  logic [5:0] code;
  logic       half, lna_en, cmp_clk_en, cmp_clk, done;

  real rf_i = 0.0;
  real rf_q = 0.0;
  real offset_v = 0.0;
  real bb_v;

  sar_cal dut (.*);
  rx_i_model channel (.*);

  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = !clk;

  // COUNTS
  int calibrations = 0;
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endfunction

  function automatic bit near(input real a, input real b, input real tolerance);
    near = (a - b <= tolerance) && (b - a <= tolerance);
  endfunction

  // EVENT LOG
  // Times of the last change of each output and of every strobe since the calibration began.
  // Only the last change is kept, so a zero-width update at an edge does not count as a glitch.
  real strobe_ns [1024];
  int  strobe_total;
  real lna_en_change_ns;
  real half_change_ns;
  real done_change_ns;
  real code_change_ns;

  always @(posedge cmp_clk) begin
    strobe_ns[strobe_total % 1024] <= $realtime;
    strobe_total <= strobe_total + 1;
  end

  always @(posedge lna_en or negedge lna_en) lna_en_change_ns <= $realtime;
  always @(posedge half or negedge half) half_change_ns <= $realtime;
  always @(posedge done or negedge done) done_change_ns <= $realtime;
  always @(code) code_change_ns <= $realtime;

  // IDEAL SEARCH
  // Code c passes its decision while the output with c applied and the half step on the search
  // side is above zero, so the ideal code counts the passing codes from 1 to 63.
  function automatic int passing_codes(input real offset_mv);
    real step_mv, half_step_mv;
    step_mv = channel.dac_step_mv;
    half_step_mv = channel.half_step_mv;
    passing_codes = 0;
    for (int c = 1; c < 64; c++)
      if (offset_mv - (2.0 * c - 63.0) * step_mv / 2.0 + half_step_mv / 2.0 > 0.0) passing_codes++;
  endfunction

  function automatic real ideal_residual_mv(input real offset_mv, input int final_code);
    ideal_residual_mv = offset_mv - (2.0 * final_code - 63.0) * channel.dac_step_mv / 2.0
                        - channel.half_step_mv / 2.0;
  endfunction

  // MODEL CONDITIONS
  // The ideal code needs a channel without noise, segment errors or comparator offset.
  task automatic check_model_ideal();
    real terms [11];
    terms = '{channel.noise_nv, channel.cmp_noise_mv, channel.cal_noise_mv, channel.cmp_offset_mv,
              channel.lna_shift_mv, channel.dac_error_0, channel.dac_error_1, channel.dac_error_2,
              channel.dac_error_3, channel.dac_error_4, channel.dac_error_5};
    foreach (terms[i]) check(terms[i] == 0.0, $sformatf("model term %0d is %g, not 0", i, terms[i]));
    check(channel.dac_step_mv > 0.0, "model step not positive");
    $display("step %0.3f mV, half step %0.3f mV, model offset %0.3f mV", channel.dac_step_mv,
             channel.half_step_mv, channel.offset_mv);
  endtask

  // ONE CALIBRATION
  // cal_en rises phase_ns after a rising edge of clk and stays high until the next calibration.
  task automatic calibrate(input real offset_mv, input real phase_ns);
    real    rise_ns, capture_ns, edge_ns, total_mv, residual_mv, limit_mv;
    int     first_strobe, strobes, low_code, high_code;
    logic   expected_lna_en, expected_cmp_clk_en;
    logic [5:0] done_code;
    string  tag;

    offset_v = offset_mv * 1.0e-3;
    total_mv = offset_mv + channel.offset_mv;
    calibrations++;
    tag = $sformatf("calibration %0d, offset %0.4f mV, cal_en %0.3f ns after an edge", calibrations,
                    total_mv, phase_ns);

    cal_en = 1'b0;
    repeat (3) @(posedge clk);
    #(phase_ns);
    first_strobe = strobe_total;
    cal_en = 1'b1;
    rise_ns = $realtime;
    @(posedge clk);
    capture_ns = $realtime;

    // LEVELS A QUARTER PERIOD AFTER EACH EDGE
    for (int k = 0; k <= 11; k++) begin
      edge_ns = capture_ns + k * PERIOD_NS;
      #(PERIOD_NS / 4.0);
      expected_lna_en = (k == 0 || k >= 8);
      expected_cmp_clk_en = (k >= 1 && k <= 6);
      check(lna_en === expected_lna_en && half === !expected_lna_en,
            $sformatf("%s: lna_en %b half %b after edge %0d", tag, lna_en, half, k));
      check(cmp_clk_en === expected_cmp_clk_en,
            $sformatf("%s: cmp_clk_en %b after edge %0d", tag, cmp_clk_en, k));
      if (k == 0)
        check(lna_en_change_ns < rise_ns && half_change_ns < rise_ns,
              $sformatf("%s: lna_en or half moved before the second flop", tag));
      if (k == 1) begin
        check(code === 6'b100000, $sformatf("%s: start code %b", tag, code));
        check(near(lna_en_change_ns, edge_ns, TIME_TOLERANCE_NS),
              $sformatf("%s: lna_en fell at %0.3f ns, not at edge 1", tag, lna_en_change_ns));
      end
      if (k >= 1 && k <= 7) check(done === 1'b0, $sformatf("%s: done high after edge %0d", tag, k));
      if (k == 8) begin
        check(done === 1'b1, {tag, ": done low after edge 8"});
        check(near(done_change_ns, edge_ns, TIME_TOLERANCE_NS),
              $sformatf("%s: done rose at %0.3f ns, not at edge 8", tag, done_change_ns));
        check(near(lna_en_change_ns, edge_ns, TIME_TOLERANCE_NS),
              $sformatf("%s: lna_en rose at %0.3f ns, not at edge 8", tag, lna_en_change_ns));
        check(near(half_change_ns, edge_ns, TIME_TOLERANCE_NS),
              $sformatf("%s: half fell at %0.3f ns, not at edge 8", tag, half_change_ns));
        done_code = code;
      end
      if (k < 11) @(posedge clk);
    end

    // STROBES
    strobes = strobe_total - first_strobe;
    check(strobes == 6, $sformatf("%s: %0d strobes", tag, strobes));
    for (int j = 0; j < strobes && j < 16; j++)
      check(near(strobe_ns[(first_strobe + j) % 1024], capture_ns + (j + 2) * PERIOD_NS,
                 TIME_TOLERANCE_NS),
            $sformatf("%s: strobe %0d at %0.3f ns, not at edge %0d", tag, j + 1,
                      strobe_ns[(first_strobe + j) % 1024], j + 2));

    // FINAL CODE AND RESIDUAL
    // The output has settled for more than 120 ns since the last code change at done.
    low_code = passing_codes(total_mv - LEVEL_TOLERANCE_MV);
    high_code = passing_codes(total_mv + LEVEL_TOLERANCE_MV);
    residual_mv = bb_v * 1.0e3;
    limit_mv = channel.dac_step_mv / 2.0 + LEVEL_TOLERANCE_MV;
    check(code === done_code && code_change_ns <= capture_ns + 8 * PERIOD_NS + TIME_TOLERANCE_NS,
          $sformatf("%s: code moved after done", tag));
    check(!$isunknown(code) && int'(code) >= low_code && int'(code) <= high_code,
          $sformatf("%s: code %0d, ideal %0d", tag, code, high_code));
    if (ideal_residual_mv(total_mv, low_code) <= limit_mv &&
        ideal_residual_mv(total_mv, high_code) >= -limit_mv)
      check(residual_mv <= limit_mv && residual_mv >= -limit_mv,
            $sformatf("%s: residual %0.4f mV, code %0d", tag, residual_mv, code));
  endtask

  // RESET DURING A SEARCH
  // rst_n falls delay_ns after edge k of the search, with cal_en dropped while it is low.
  task automatic reset_in_search(input real offset_mv, input int edge_index, input real delay_ns);
    string tag;
    int    first_strobe;
    tag = $sformatf("reset %0.3f ns after edge %0d", delay_ns, edge_index);
    offset_v = offset_mv * 1.0e-3;
    cal_en = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD_NS / 3.0);
    cal_en = 1'b1;
    repeat (edge_index + 1) @(posedge clk);
    #(delay_ns);
    rst_n = 1'b0;
    #0.001;
    first_strobe = strobe_total;
    check(code === 6'b100000 && half === 1'b0 && lna_en === 1'b1 && done === 1'b0 &&
          cmp_clk_en === 1'b0, $sformatf("%s: outputs %b %b %b %b %b, not the reset state", tag,
          code, half, lna_en, done, cmp_clk_en));
    repeat (2) @(posedge clk);
    cal_en = 1'b0;
    #(PERIOD_NS / 2.0);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(PERIOD_NS / 4.0);
    check(strobe_total == first_strobe, $sformatf("%s: %0d strobes in and after reset", tag,
          strobe_total - first_strobe));
    check(code === 6'b100000 && half === 1'b0 && lna_en === 1'b1 && done === 1'b0,
          $sformatf("%s: not idle after release", tag));
  endtask

  // SEQUENCE
  // Offsets in eighths of a step, a sixteenth off every decision threshold, from 36 steps below
  // to 36 above the centre (the trim range is 31.75 steps either side). cal_en rises 1 ps after
  // every half nanosecond of the period, and 1 ps before both edges.
  real phases [82];
  real step_mv;
  int  first_code;

  initial begin
    for (int i = 0; i < 80; i++) phases[i] = 0.001 + 0.5 * i;
    phases[80] = PERIOD_NS / 2.0 - 0.001;
    phases[81] = PERIOD_NS - 0.001;

    #1 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    #1;
    check_model_ideal();
    step_mv = channel.dac_step_mv;

    // offset and phase sweep, each calibration after the last without a reset
    for (int i = -36 * 8; i < 36 * 8; i++)
      calibrate((i + 0.5) * step_mv / 8.0, phases[(i + 36 * 8) % 82]);

    // same offset twice
    calibrate(-9.4, 13.0);
    first_code = int'(code);
    calibrate(-9.4, 27.0);
    check(int'(code) == first_code, "second calibration at the same offset moved the code");

    // reset after every edge of the search and just after done, then a clean calibration
    for (int k = 1; k <= 8; k++) begin
      reset_in_search(3.1 * k, k, 13.0);
      calibrate(3.1 * k, 5.0 * k + 0.001);
    end
    reset_in_search(-40.0, 4, PERIOD_NS / 2.0 + 0.001);
    calibrate(-40.0, 39.999);

    $display("calibrations = %0d", calibrations);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
