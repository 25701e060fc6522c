`timescale 1ns / 1ps

module sar_reset_test;

  localparam real PERIOD_NS = 40.0;
  localparam real WINDOW_NS = 3000.0;

  logic       clk;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] code;
  logic       half, lna_en, cmp_clk_en, cmp_clk, done;

  sar_cal dut (.*);

  initial clk = 1'b0;
  always #(PERIOD_NS / 2.0) clk = !clk;

  // Decisions alternate, so both values reach the code register.
  always @(posedge cmp_clk) cmp <= #1 !cmp;

  // OUTPUT SAMPLES
  // Icarus gives $isunknown of a concatenation as 1, so every bit is tested on one vector.
  logic [10:0] outputs;
  int          samples = 0;
  int          unknowns = 0;

  assign outputs = {code, half, lna_en, cmp_clk_en, cmp_clk, done};

  task automatic sample_window(input real length_ns);
    repeat (int'(length_ns)) begin
      samples++;
      for (int i = 0; i < 11; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          unknowns++;
          if (unknowns <= 20) $display("unknown output bit %0d at %0.3f ns", i, $realtime);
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
        @(posedge done);
        #57 cal_en = 1'b0;
        #300 cal_en = 1'b1;
        repeat (4) @(posedge cmp_clk);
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
