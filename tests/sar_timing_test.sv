// Edge count of the offset search for cal_en placed anywhere in a clock period.
`timescale 1ns / 1ps

module sar_timing_test;

  localparam real PERIOD_NS = 40.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       half, lna_en, cmp_clk_en, cmp_clk, done;

  sar_cal dut (.*);

  always #(PERIOD_NS / 2) clk = !clk;

  // edges and strobes since cal_en rose
  int  edges = 0;
  int  strobes = 0;
  int  capture_edge = -1;
  int  done_edge = -1;
  int  strobe_first = -1;
  int  strobe_last = -1;
  real cal_en_time = 0.0;
  real capture_time = 0.0;
  real done_time = 0.0;

  always @(posedge clk) begin
    edges++;
    if (cal_en && capture_edge < 0) begin
      capture_edge = edges;
      capture_time = $realtime;
    end
  end

  always @(posedge cmp_clk) begin
    strobes++;
    if (strobe_first < 0) strobe_first = edges;
    strobe_last = edges;
    cmp <= !cmp;
  end

  always @(posedge done) begin
    done_edge = edges;
    done_time = $realtime;
  end

  // LNA AND DONE EDGES
  // x to 0 at reset counts as a fall of done.
  int  lna_off_edge = -1;
  int  lna_on_edge = -1;
  real lna_off_time = 0.0;
  real done_fall_time = 0.0;

  always @(negedge lna_en) begin
    lna_off_edge = edges;
    lna_off_time = $realtime;
  end

  always @(posedge lna_en) lna_on_edge = edges;

  always @(negedge done) done_fall_time = $realtime;

  int failures = 0;

  task automatic check(input string name, input bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic run_case(input real delay_after_edge_ns, input string name);
    cal_en = 1'b0;
    repeat (4) @(posedge clk);
    #(delay_after_edge_ns);
    edges = 0;
    strobes = 0;
    capture_edge = -1;
    done_edge = -1;
    strobe_first = -1;
    strobe_last = -1;
    lna_off_edge = -1;
    lna_on_edge = -1;
    cal_en = 1'b1;
    cal_en_time = $realtime;
    #0.0005;
    check({name, ": LNA on until the first flop takes cal_en"}, lna_en === 1'b1);
    @(posedge done);
    #1;
    $display("%s: capture edge %0d, LNA off at edge %0d, strobes %0d (edges %0d to %0d), done at edge %0d, LNA on at edge %0d, %0.3f ns after cal_en",
             name, capture_edge, lna_off_edge, strobes, strobe_first, strobe_last, done_edge, lna_on_edge,
             done_time - cal_en_time);
    check({name, ": LNA off at the capture edge"}, lna_off_edge == capture_edge);
    check({name, ": LNA off exactly at that edge"}, lna_off_time == capture_time);
    check({name, ": done fell no later than the LNA turned off"}, done_fall_time <= lna_off_time);
    check({name, ": six strobes"}, strobes == 6);
    check({name, ": first strobe two edges after capture"}, strobe_first == capture_edge + 2);
    check({name, ": last strobe seven edges after capture"}, strobe_last == capture_edge + 7);
    check({name, ": done at the eighth edge after capture"}, done_edge == capture_edge + 8);
    check({name, ": LNA back on at the eighth edge after capture"}, lna_on_edge == capture_edge + 8);
    check({name, ": within 360 ns of cal_en"}, done_time - cal_en_time <= 360.0 + 0.01);
    check({name, ": at least 320 ns after cal_en"}, done_time - cal_en_time >= 320.0 - 0.01);
    check({name, ": LNA back on at done"}, lna_en === 1'b1);
    check({name, ": half step removed at done"}, half === 1'b0);
    check({name, ": comparator clock stopped"}, cmp_clk_en === 1'b0);
    repeat (3) @(posedge clk);
    check({name, ": no strobe after done"}, strobes == 6);
    check({name, ": done held after the search"}, done === 1'b1);
  endtask

  // LNA off since E0, and the start code and the half step from the second flop, at E1
  always @(posedge clk) begin
    #0.5;
    if (cal_en && capture_edge >= 0 && edges == capture_edge) begin
      check("LNA off at the first flop", lna_en === 1'b0);
      check("done low at the first flop", done === 1'b0);
      check("no start code before the second flop", half === 1'b0);
    end
    if (cal_en && capture_edge >= 0 && edges == capture_edge + 1) begin
      check("LNA off after the second flop", lna_en === 1'b0);
      check("start code after the second flop", code === 6'b100000 && half === 1'b1);
    end
  end

  initial begin
    #1 rst_n = 1'b0;
    #12 rst_n = 1'b1;
    run_case(0.001, "cal_en 1 ps after an edge");
    run_case(PERIOD_NS / 2, "cal_en mid-period");
    run_case(PERIOD_NS - 0.001, "cal_en 1 ps before an edge");
    $display("sar_timing_test: %0d failures", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
