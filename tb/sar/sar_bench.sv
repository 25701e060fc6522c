`timescale 1ns / 1ps

module sar_bench;

  localparam real PERIOD_NS = 40.0;
  localparam real TIME_TOLERANCE_NS = 0.0005;
  localparam real LEVEL_TOLERANCE_MV = 0.01;
  localparam real NEVER_NS = -1.0e9;
  localparam int  PRINT_LIMIT = 40;

  // DUT AND CHANNEL
  logic       clk;
  logic       clock_running = 1'b1;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b1;
  logic       cmp;
  logic [5:0] code;
  logic       half, lna_en, cmp_clk_en, cmp_clk, done;

  real rf_i = 0.0;
  real rf_q = 0.0;
  real offset_v = 0.0;
  real bb_v;

  sar_cal dut (.*);
  rx_i_model channel (.*);

  // The clock can stop at either level and restarts on the same grid of half periods.
  initial clk = 1'b0;

  always begin
    #(PERIOD_NS / 2.0);
    if (clock_running) clk = !clk;
  end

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

  // REFERENCE
  // What the outputs must be after every edge, from clk, rst_n, cal_en and cmp alone. Edges that
  // see cal_en low count from the first edge after a release and from E9 of the last search. The
  // first edge that sees cal_en high at least three edges after the first counted low is E0 of a
  // new search, and DONE falls two edges after that low. The LNA is off from E0 to E8, the start
  // code and the half step come at E1, the comparator strobes at E2 to E7 and E8 ends the search.
  event       reference_edge;
  bit         reference_valid = 1'b0;   // from the first release on
  bit         in_reset = 1'b0;
  int         edge_count = 0;
  real        edge_ns = NEVER_NS;
  int         lows_from = 0;            // first edge whose low counts
  int         low_edge = -1;            // first counted low, -1 none
  int         capture_edge = -1;        // E0 of the search in progress, -1 none
  int         searches = 0;
  int         ref_period = -1;          // k after edge Ek of a search, -1 outside
  int         ref_bit = -1;             // bit under decision in this period, -1 none
  bit         ref_strobe = 1'b0;        // a strobe at this edge
  logic       ref_lna_en = 1'b1;
  logic       ref_half = 1'b0;
  logic       ref_done = 1'b0;
  logic       ref_cmp_clk_en = 1'b0;
  logic [5:0] ref_decided = 6'b100000;

  task automatic reference_reset();
    in_reset = 1'b1;
    low_edge = -1;
    capture_edge = -1;
    ref_period = -1;
    ref_bit = -1;
    ref_lna_en = 1'b1;
    ref_half = 1'b0;
    ref_done = 1'b0;
    ref_cmp_clk_en = 1'b0;
    ref_decided = 6'b100000;
  endtask

  task automatic reference_step();
    edge_count++;
    edge_ns = $realtime;
    ref_strobe = 1'b0;
    if (!rst_n) begin
      reference_reset();
    end else begin
      if (in_reset) begin
        in_reset = 1'b0;
        lows_from = edge_count;
      end
      if (capture_edge >= 0) begin
        ref_period = edge_count - capture_edge;
        if (ref_period >= 3) ref_decided[8 - ref_period] = cmp;
        ref_strobe = ref_period >= 2 && ref_period <= 7;
        ref_bit = ref_strobe ? 7 - ref_period : -1;
        ref_half = ref_period >= 1 && ref_period <= 7;
        ref_cmp_clk_en = ref_period >= 1 && ref_period <= 6;
        if (ref_period == 8) begin
          ref_lna_en = 1'b1;
          ref_done = 1'b1;
          ref_period = -1;
          capture_edge = -1;
          lows_from = edge_count + 1;
        end
      end else begin
        if (!cal_en && low_edge < 0 && edge_count >= lows_from) low_edge = edge_count;
        if (low_edge >= 0 && edge_count == low_edge + 2) ref_done = 1'b0;
        if (cal_en && low_edge >= 0 && edge_count >= low_edge + 3) begin
          capture_edge = edge_count;
          ref_period = 0;
          ref_lna_en = 1'b0;
          low_edge = -1;
          searches++;
        end
      end
    end
  endtask

  initial forever begin
    @(negedge rst_n);
    reference_reset();
  end

  initial begin
    @(posedge rst_n);
    reference_valid = 1'b1;
  end

  initial forever begin
    @(posedge clk);
    reference_step();
    -> reference_edge;
  end

  function automatic logic [5:0] reference_code();
    logic [5:0] value;
    value = ref_decided;
    if (ref_period == 1) begin
      value = 6'b100000;
    end else if (ref_bit >= 0) begin
      for (int i = 0; i < 6; i++) begin
        if (i == ref_bit)          value[i] = cmp;
        else if (i == ref_bit - 1) value[i] = 1'b1;
        else if (i < ref_bit)      value[i] = 1'b0;
      end
    end
    return value;
  endfunction

  // STROBES
  int  strobe_count;
  int  checked_strobes = 0;
  real strobe_ns;

  initial begin
    strobe_count = 0;
    strobe_ns = NEVER_NS;
  end

  always @(posedge cmp_clk) begin
    strobe_count <= strobe_count + 1;
    strobe_ns <= $realtime;
  end

  // LEVELS A QUARTER PERIOD AFTER EACH EDGE
  initial forever begin
    @(reference_edge);
    #(PERIOD_NS / 4.0);
    if (reference_valid) begin
      check(lna_en === ref_lna_en, $sformatf("lna_en %b, reference %b", lna_en, ref_lna_en));
      check(half === ref_half, $sformatf("half %b, reference %b", half, ref_half));
      check(done === ref_done, $sformatf("done %b, reference %b", done, ref_done));
      check(cmp_clk_en === ref_cmp_clk_en,
            $sformatf("cmp_clk_en %b, reference %b", cmp_clk_en, ref_cmp_clk_en));
      check(code === reference_code(), $sformatf("code %b, reference %b", code, reference_code()));
      check(strobe_count - checked_strobes == (ref_strobe ? 1 : 0) &&
            (!ref_strobe || near(strobe_ns, edge_ns, TIME_TOLERANCE_NS)),
            $sformatf("%0d strobes at the edge at %0.3f ns, reference %0d", strobe_count - checked_strobes,
                      edge_ns, ref_strobe ? 1 : 0));
      checked_strobes = strobe_count;
    end
  end

  // PULSE MONITOR
  // Outside a reset every output moves at a clock edge and at least a period after its last move.
  // The bit under decision is the exception: it follows the comparator within its period.
  real lna_en_change_ns = NEVER_NS;
  real half_change_ns = NEVER_NS;
  real done_change_ns = NEVER_NS;
  real enable_change_ns = NEVER_NS;
  real code_change_ns [6] = '{NEVER_NS, NEVER_NS, NEVER_NS, NEVER_NS, NEVER_NS, NEVER_NS};
  int  short_pulses = 0;

  function automatic void judge_change(input string name, input real previous_ns);
    if (reference_valid && rst_n) begin
      check(near($realtime, edge_ns, TIME_TOLERANCE_NS), $sformatf("%s moved off a clock edge", name));
      check($realtime - previous_ns >= PERIOD_NS - TIME_TOLERANCE_NS,
            $sformatf("%s moved %0.3f ns after its last move", name, $realtime - previous_ns));
      if ($realtime - previous_ns < PERIOD_NS - TIME_TOLERANCE_NS) short_pulses++;
    end
  endfunction

  initial forever begin
    @(lna_en);
    judge_change("lna_en", lna_en_change_ns);
    lna_en_change_ns = $realtime;
  end

  initial forever begin
    @(half);
    judge_change("half", half_change_ns);
    half_change_ns = $realtime;
  end

  initial forever begin
    @(done);
    judge_change("done", done_change_ns);
    done_change_ns = $realtime;
  end

  initial forever begin
    @(cmp_clk_en);
    judge_change("cmp_clk_en", enable_change_ns);
    enable_change_ns = $realtime;
  end

  logic [5:0] previous_code = 6'bxxxxxx;

  initial forever begin
    @(code);
    for (int i = 0; i < 6; i++) begin
      if (code[i] !== previous_code[i]) begin
        if (i != ref_bit || near($realtime, edge_ns, TIME_TOLERANCE_NS))
          judge_change($sformatf("code bit %0d", i), code_change_ns[i]);
        code_change_ns[i] = $realtime;
      end
    end
    previous_code = code;
  end

  function automatic real latest_code_change_ns();
    latest_code_change_ns = NEVER_NS;
    foreach (code_change_ns[i])
      if (code_change_ns[i] > latest_code_change_ns) latest_code_change_ns = code_change_ns[i];
  endfunction

  task automatic wait_edges(input int count);
    repeat (count) @(reference_edge);
  endtask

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

  // FINAL CODE AND RESIDUAL
  // Called more than 120 ns after done, when the output has settled at the final code.
  task automatic check_final(input string tag, input real total_mv);
    int  low_code, high_code;
    real residual_mv, limit_mv;
    low_code = passing_codes(total_mv - LEVEL_TOLERANCE_MV);
    high_code = passing_codes(total_mv + LEVEL_TOLERANCE_MV);
    residual_mv = bb_v * 1.0e3;
    limit_mv = channel.dac_step_mv / 2.0 + LEVEL_TOLERANCE_MV;
    check(!$isunknown(code) && int'(code) >= low_code && int'(code) <= high_code,
          $sformatf("%s: code %0d, ideal %0d", tag, code, high_code));
    if (ideal_residual_mv(total_mv, low_code) <= limit_mv &&
        ideal_residual_mv(total_mv, high_code) >= -limit_mv)
      check(residual_mv <= limit_mv && residual_mv >= -limit_mv,
            $sformatf("%s: residual %0.4f mV, code %0d", tag, residual_mv, code));
  endtask

  // ONE CALIBRATION
  // cal_en falls, is seen low for three edges and rises phase_ns after the third.
  task automatic calibrate(input real offset_mv, input real phase_ns);
    real        total_mv, capture_ns;
    int         first_edge;
    logic [5:0] done_code;
    string      tag;

    offset_v = offset_mv * 1.0e-3;
    total_mv = offset_mv + channel.offset_mv;
    calibrations++;
    tag = $sformatf("calibration %0d, offset %0.4f mV, cal_en %0.3f ns after an edge", calibrations,
                    total_mv, phase_ns);

    cal_en = 1'b0;
    wait_edges(3);
    #(phase_ns);
    cal_en = 1'b1;
    wait_edges(1);
    check(capture_edge == edge_count, {tag, ": not taken at the first edge after the rise"});
    first_edge = edge_count;
    capture_ns = edge_ns;

    // E0, LNA OFF, DONE ALREADY LOW
    #(PERIOD_NS / 4.0);
    check(lna_en === 1'b0 && near(lna_en_change_ns, capture_ns, TIME_TOLERANCE_NS),
          $sformatf("%s: lna_en %b, last moved at %0.3f ns, not at E0", tag, lna_en, lna_en_change_ns));
    check(done === 1'b0 && done_change_ns <= capture_ns + TIME_TOLERANCE_NS,
          $sformatf("%s: done %b, last moved at %0.3f ns, after E0", tag, done, done_change_ns));

    // E1, START CODE AND HALF STEP
    wait_edges(1);
    #(PERIOD_NS / 4.0);
    check(code === 6'b100000 && half === 1'b1 && near(half_change_ns, edge_ns, TIME_TOLERANCE_NS),
          $sformatf("%s: code %b half %b after E1", tag, code, half));

    // E8, END
    wait_edges(first_edge + 8 - edge_count);
    #(PERIOD_NS / 4.0);
    check(done === 1'b1 && near(done_change_ns, edge_ns, TIME_TOLERANCE_NS),
          $sformatf("%s: done %b, last moved at %0.3f ns, not at E8", tag, done, done_change_ns));
    check(lna_en === 1'b1 && near(lna_en_change_ns, edge_ns, TIME_TOLERANCE_NS),
          $sformatf("%s: lna_en %b, last moved at %0.3f ns, not at E8", tag, lna_en, lna_en_change_ns));
    check(half === 1'b0 && near(half_change_ns, edge_ns, TIME_TOLERANCE_NS),
          $sformatf("%s: half %b, last moved at %0.3f ns, not at E8", tag, half, half_change_ns));
    done_code = code;

    wait_edges(3);
    #(PERIOD_NS / 4.0);
    check(code === done_code && latest_code_change_ns() <= capture_ns + 8 * PERIOD_NS + TIME_TOLERANCE_NS,
          {tag, ": code moved after done"});
    check_final(tag, total_mv);
  endtask

  // RESET DURING A SEARCH
  // rst_n falls delay_ns after edge k of the search, with cal_en dropped while it is low.
  task automatic reset_in_search(input real offset_mv, input int edge_index, input real delay_ns);
    string tag;
    int    first_strobe;
    tag = $sformatf("reset %0.3f ns after edge %0d", delay_ns, edge_index);
    offset_v = offset_mv * 1.0e-3;
    cal_en = 1'b0;
    wait_edges(3);
    #(PERIOD_NS / 3.0);
    cal_en = 1'b1;
    wait_edges(edge_index + 1);
    #(delay_ns);
    rst_n = 1'b0;
    #0.001;
    first_strobe = strobe_count;
    check(code === 6'b100000 && half === 1'b0 && lna_en === 1'b1 && done === 1'b0 &&
          cmp_clk_en === 1'b0 && cmp_clk === 1'b0, $sformatf("%s: outputs %b %b %b %b %b %b, not the reset state",
          tag, code, half, lna_en, done, cmp_clk_en, cmp_clk));
    wait_edges(2);
    cal_en = 1'b0;
    #(PERIOD_NS / 2.0);
    rst_n = 1'b1;
    wait_edges(4);
    #(PERIOD_NS / 4.0);
    check(strobe_count == first_strobe, $sformatf("%s: %0d strobes in and after reset", tag,
          strobe_count - first_strobe));
    check(code === 6'b100000 && half === 1'b0 && lna_en === 1'b1 && done === 1'b0,
          $sformatf("%s: not idle after release", tag));
  endtask

  // NO START AFTER RESET
  // cal_en is high through a reset and after its release, so no rise is seen.
  task automatic release_with_cal_en_high(input real delay_ns);
    int  first_search, first_strobe;
    real release_ns;
    string tag;
    tag = $sformatf("release %0.3f ns after an edge with cal_en high", delay_ns);
    cal_en = 1'b1;
    wait_edges(2);
    #(delay_ns);
    rst_n = 1'b0;
    wait_edges(2);
    #(delay_ns);
    rst_n = 1'b1;
    release_ns = $realtime;
    first_search = searches;
    first_strobe = strobe_count;
    wait_edges(20);
    #(PERIOD_NS / 4.0);
    check(searches == first_search && strobe_count == first_strobe && lna_en === 1'b1 && half === 1'b0 &&
          done === 1'b0 && lna_en_change_ns < release_ns, $sformatf("%s: a search started", tag));
  endtask

  // CAL_EN DROP AND RISE DURING A SEARCH
  // The edges from E(first_low) on see cal_en low for low_edges edges, then high. Lows from E1 to
  // E8 are ignored, so the search runs on alone. A low seen at E9 or later starts a second search
  // at the first edge at least three edges after it.
  task automatic drop_and_rise(input real offset_mv, input int first_low, input int low_edges,
                               input real phase_ns);
    real   total_mv, capture_ns;
    int    first_edge, first_search, expected_searches;
    int    first_counted_low, second_capture;
    string tag;

    offset_v = offset_mv * 1.0e-3;
    total_mv = offset_mv + channel.offset_mv;
    calibrations++;
    tag = $sformatf("calibration %0d, cal_en low at E%0d to E%0d, moved %0.3f ns after edges",
                    calibrations, first_low, first_low + low_edges - 1, phase_ns);

    cal_en = 1'b0;
    wait_edges(3);
    #(phase_ns);
    first_search = searches;
    cal_en = 1'b1;
    wait_edges(1);
    first_edge = edge_count;
    capture_ns = edge_ns;

    // a second search if a low lands at E9 or later
    first_counted_low = first_low >= 9 ? first_low : 9;
    expected_searches = first_low + low_edges - 1 >= 9 ? 2 : 1;
    second_capture = first_counted_low + 3;
    if (second_capture < first_low + low_edges) second_capture = first_low + low_edges;

    fork
      begin
        wait_edges(first_low - 1);
        #(phase_ns);
        cal_en = 1'b0;
        wait_edges(low_edges);
        #(phase_ns);
        cal_en = 1'b1;
      end
      begin
        wait_edges(8);
        #(PERIOD_NS / 4.0);
        check(done === 1'b1, {tag, ": done low after E8"});
        wait_edges(3);
        #(PERIOD_NS / 4.0);
        check_final({tag, ", first search"}, total_mv);
      end
    join

    if (expected_searches == 2) begin
      wait_edges(first_edge + second_capture + 11 - edge_count);
      #(PERIOD_NS / 4.0);
      check(near(lna_en_change_ns, capture_ns + (second_capture + 8) * PERIOD_NS, TIME_TOLERANCE_NS) &&
            done === 1'b1, {tag, ": second search did not end at its E8"});
      check_final({tag, ", second search"}, total_mv);
    end
    wait_edges(10);
    check(searches - first_search == expected_searches,
          $sformatf("%s: %0d searches, expected %0d", tag, searches - first_search, expected_searches));
  endtask

  // STOPPED CLOCK
  // The clock stops at the given level after edge k of a search. Nothing may move while it is
  // stopped, and rst_n alone must then give the reset state.
  task automatic stop_in_search(input real offset_mv, input int edge_index, input logic level);
    real   stop_ns;
    int    first_strobe;
    logic [10:0] held;
    string tag;
    tag = $sformatf("clock stopped %s after edge %0d", level ? "high" : "low", edge_index);
    offset_v = offset_mv * 1.0e-3;
    cal_en = 1'b0;
    wait_edges(3);
    #(PERIOD_NS / 3.0);
    cal_en = 1'b1;
    wait_edges(edge_index + 1);
    #(level ? 2.0 : PERIOD_NS / 2.0 + 2.0);
    clock_running = 1'b0;
    stop_ns = $realtime;
    held = {code, half, lna_en, cmp_clk_en, cmp_clk, done};
    first_strobe = strobe_count;

    #(PERIOD_NS / 2.0);
    cal_en = 1'b0;
    #2000;
    check(clk === level, {tag, ": clock not stopped"});
    check(lna_en === 1'b0 && done === 1'b0 && half === (edge_index >= 1 && edge_index <= 7),
          $sformatf("%s: lna_en %b done %b half %b", tag, lna_en, done, half));
    check({code, half, lna_en, cmp_clk_en, cmp_clk, done} === held && strobe_count == first_strobe &&
          lna_en_change_ns < stop_ns && done_change_ns < stop_ns && half_change_ns < stop_ns &&
          latest_code_change_ns() < stop_ns, {tag, ": an output moved while the clock was stopped"});

    rst_n = 1'b0;
    #1;
    check(lna_en === 1'b1 && done === 1'b0 && code === 6'b100000 && half === 1'b0 && cmp_clk === 1'b0 &&
          cmp_clk_en === 1'b0, $sformatf("%s: outputs %b %b %b %b %b %b in reset", tag, code, half,
          lna_en, done, cmp_clk_en, cmp_clk));
    #100;
    rst_n = 1'b1;
    #100;
    check(lna_en === 1'b1 && done === 1'b0 && code === 6'b100000 && half === 1'b0 && cmp_clk === 1'b0 &&
          cmp_clk_en === 1'b0, $sformatf("%s: outputs %b %b %b %b %b %b after release", tag, code, half,
          lna_en, done, cmp_clk_en, cmp_clk));
    clock_running = 1'b1;
    wait_edges(4);
    #(PERIOD_NS / 4.0);
    check(strobe_count == first_strobe && lna_en === 1'b1 && half === 1'b0 && done === 1'b0,
          {tag, ": not idle after the clock restarted"});
  endtask

  // SEQUENCE
  // Offsets in eighths of a step, a sixteenth off every decision threshold, from 36 steps below
  // to 36 above the centre (the trim range is 31.75 steps either side). cal_en rises 1 ps after
  // every half nanosecond of the period, and 1 ps before both edges.
  real phases [82];
  real drop_phases [3] = '{0.001, PERIOD_NS / 2.0, PERIOD_NS - 0.001};
  real step_mv;
  int  first_code;

  initial begin
    for (int i = 0; i < 80; i++) phases[i] = 0.001 + 0.5 * i;
    phases[80] = PERIOD_NS / 2.0 - 0.001;
    phases[81] = PERIOD_NS - 0.001;

    // cal_en is high from the start, so the release must not start a search. The first reset
    // spans a falling clock edge, because Verilator starts every flop at 0, so that reset_n never
    // falls and the decision register, clocked on the falling edge, resets only at such an edge.
    #1 rst_n = 1'b0;
    #92 rst_n = 1'b1;
    #1;
    check_model_ideal();
    step_mv = channel.dac_step_mv;
    wait_edges(20);
    check(searches == 0 && strobe_count == 0 && lna_en === 1'b1 && done === 1'b0,
          "a search started after reset with cal_en held high");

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

    // release with cal_en high, in either half of the period
    release_with_cal_en_high(7.0);
    calibrate(33.5 * step_mv / 8.0, 3.0);
    release_with_cal_en_high(PERIOD_NS / 2.0 + 7.0);
    calibrate(-33.5 * step_mv / 8.0, 33.0);

    // cal_en drops for one to three edges anywhere from E1 to E10
    for (int first_low = 1; first_low <= 10; first_low++)
      for (int low_edges = 1; low_edges <= 3; low_edges++)
        drop_and_rise((first_low * 29 - low_edges * 53 + 0.5) * step_mv / 8.0, first_low, low_edges,
                      drop_phases[(first_low + low_edges) % 3]);
    calibrate(12.5 * step_mv / 8.0, 17.0);

    // clock stopped at either level after every edge of a search, then reset alone
    for (int k = 0; k <= 7; k++) begin
      stop_in_search((k * 37 - 120 + 0.5) * step_mv / 8.0, k, 1'b1);
      calibrate((k * 37 - 120 + 0.5) * step_mv / 8.0, 11.0);
      stop_in_search((130 - k * 41 + 0.5) * step_mv / 8.0, k, 1'b0);
      calibrate((130 - k * 41 + 0.5) * step_mv / 8.0, 29.0);
    end

    $display("searches = %0d", searches);
    $display("short_pulses = %0d", short_pulses);
    $display("calibrations = %0d", calibrations);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
