// Offset search that sets the signed 6-bit DAC, MSB first, with the LNA off and the LO running.
`timescale 1ns / 1ps

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,     // asynchronous level, a search starts on each rise
  input  logic       cmp,        // comparator decision, high when BBOUT_P > BBOUT_N
  output logic [5:0] code,
  output logic       half,       // half-step cell on the search side
  output logic       lna_en,
  output logic       cmp_clk_en,
  output logic       cmp_clk,    // gated comparator clock
  output logic       done
);

  // RESET SYNCHRONISER
  // Asserted at once, released on the second edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CAL_EN SYNCHRONISER
  logic [1:0] enable_sync;
  logic       armed;        // this rise of cal_en has been served
  logic       start;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], cal_en};

  // The second flop starts the search directly, without waiting for another edge.
  assign start = enable_sync[1] && !armed;

  // SEARCH STATE
  logic       busy;
  logic [2:0] bit_index;    // bit decided by the comparator in this period
  logic [5:0] decided;
  logic       done_reg;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      armed     <= 1'b0;
      busy      <= 1'b0;
      bit_index <= 3'd5;
      decided   <= 6'b100000;
      done_reg  <= 1'b0;
    end else begin
      if (!enable_sync[1]) armed <= 1'b0;

      if (start) begin
        armed     <= 1'b1;
        busy      <= 1'b1;
        bit_index <= 3'd5;
        done_reg  <= 1'b0;
      end else if (busy) begin
        decided[bit_index] <= cmp;
        if (bit_index == 3'd0) begin
          busy     <= 1'b0;
          done_reg <= 1'b1;
        end else begin
          bit_index <= bit_index - 3'd1;
        end
      end
    end

  // DAC CODE
  // While busy, the bit under decision follows the latched comparator through a mux, and the
  // next bit is already set, so the baseband gets nearly a whole period to settle.
  always_comb begin
    code = decided;
    if (start) begin
      code = 6'b100000;
    end else if (busy) begin
      for (int i = 0; i < 6; i++) begin
        if (i == int'(bit_index))          code[i] = cmp;
        else if (i == int'(bit_index) - 1) code[i] = 1'b1;
        else if (i < int'(bit_index))      code[i] = 1'b0;
      end
    end
  end

  assign half   = start || busy;
  assign lna_en = !(start || busy);
  assign done   = done_reg && !start;

  // COMPARATOR CLOCK GATE
  // The comparator strobes on the edges after start up to the one that decides bit 0, and no more.
  logic enable_latch;

  assign cmp_clk_en = start || (busy && bit_index != 3'd0);

  always_latch
    if (!clk) enable_latch = cmp_clk_en;

  assign cmp_clk = clk && enable_latch;

endmodule
