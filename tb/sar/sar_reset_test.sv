`timescale 1ns / 1ps

module sar_reset_test;

  localparam real PERIOD_NS = 40.0;
  localparam real WINDOW_NS = 3000.0;

  // Two copies see the same rst_n and cal_en on opposite clocks, so every reset is asserted with
  // the clock low in one copy and high in the other.
  logic       clk_low;
  logic       clk_high;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp_low = 1'b0;
  logic       cmp_high = 1'b0;
  logic [5:0] code_low, code_high;
  logic       half_low, lna_en_low, cmp_clk_en_low, cmp_clk_low, done_low;
  logic       half_high, lna_en_high, cmp_clk_en_high, cmp_clk_high, done_high;

  sar_cal dut_low (.clk(clk_low), .rst_n, .cal_en, .cmp(cmp_low), .code(code_low), .half(half_low),
                   .lna_en(lna_en_low), .cmp_clk_en(cmp_clk_en_low), .cmp_clk(cmp_clk_low),
                   .done(done_low));

  sar_cal dut_high (.clk(clk_high), .rst_n, .cal_en, .cmp(cmp_high), .code(code_high),
                    .half(half_high), .lna_en(lna_en_high), .cmp_clk_en(cmp_clk_en_high),
                    .cmp_clk(cmp_clk_high), .done(done_high));

  initial clk_low = 1'b0;
  always #(PERIOD_NS / 2.0) clk_low = !clk_low;
  assign clk_high = !clk_low;

  // Decisions alternate, so both values reach the code register.
  always @(posedge cmp_clk_low) cmp_low <= #1 !cmp_low;
  always @(posedge cmp_clk_high) cmp_high <= #1 !cmp_high;

  // OUTPUT SAMPLES
  // Icarus gives $isunknown of a concatenation as 1, so every bit is tested on one vector.
  logic [21:0] outputs;
  int          samples = 0;
  int          unknowns = 0;

  assign outputs = {code_low, half_low, lna_en_low, cmp_clk_en_low, cmp_clk_low, done_low,
                    code_high, half_high, lna_en_high, cmp_clk_en_high, cmp_clk_high, done_high};

  task automatic sample_window(input real length_ns);
    repeat (int'(length_ns)) begin
      samples += 2;
      for (int i = 0; i < 22; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknowns++;
          if (unknowns <= 20)
            $display("unknown output bit %0d of the copy clocked %s at %0.3f ns", i % 11,
                     i >= 11 ? "low at reset" : "high at reset", $realtime);
        end
      #1;
    end
  endtask

  // SEQUENCE
  // rst_n falls before the first clock edge, so nothing but the reset can set the outputs. The
  // window then holds the release, two calibrations and a reset in the middle of a search.
  initial begin
    #1 rst_n = 1'b0;
    #0.5;
    fork
      sample_window(WINDOW_NS);
      begin
        #100 rst_n = 1'b1;
        #213 cal_en = 1'b1;
        @(posedge done_low);
        #57 cal_en = 1'b0;
        #300 cal_en = 1'b1;
        repeat (4) @(posedge cmp_clk_low);
        #7 rst_n = 1'b0;
        #90 cal_en = 1'b0;
        #50 rst_n = 1'b1;
        #200 cal_en = 1'b1;
      end
    join
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
