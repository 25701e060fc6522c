// Offset search that sets the signed 6-bit DAC, MSB first, with the LNA off and the LO running.
`timescale 1ns / 1ps

module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,     // asynchronous level, a search starts on a rise seen after a low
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

  // SEARCH STATE
  // Gray coded, so that exactly one flop moves at each edge and no decoded output can glitch.
  // Period k follows edge Ek of the search.
  typedef enum logic [2:0] {
    IDLE    = 3'b000,
    START   = 3'b001,   // period 1, start code
    DECIDE5 = 3'b011,   // periods 2 to 7, one bit each
    DECIDE4 = 3'b010,
    DECIDE3 = 3'b110,
    DECIDE2 = 3'b111,
    DECIDE1 = 3'b101,
    DECIDE0 = 3'b100
  } state_t;

  (* fsm_encoding = "none" *)
  state_t     state;
  logic       idle;
  logic       deciding;
  logic [2:0] bit_index;    // bit under decision

  assign idle = state == IDLE;

  always_comb begin
    deciding  = 1'b1;
    bit_index = 3'd0;
    case (state)
      DECIDE5: bit_index = 3'd5;
      DECIDE4: bit_index = 3'd4;
      DECIDE3: bit_index = 3'd3;
      DECIDE2: bit_index = 3'd2;
      DECIDE1: bit_index = 3'd1;
      DECIDE0: bit_index = 3'd0;
      default: deciding = 1'b0;
    endcase
  end

  // CAL_EN LOW DETECTOR
  // Reset high, so that a level held high through reset is never taken for a rise. It is reset by
  // rst_n itself and runs while the reset is synchronised, so a low on the first edge after the
  // release counts. A search holds it high, so a low during a search is never seen.
  logic [1:0] level_sync;
  logic       low_seen;     // cal_en was low two edges ago, outside a search

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) level_sync <= 2'b11;
    else        level_sync <= {level_sync[0], cal_en || !idle};

  assign low_seen = idle && !level_sync[1];

  // SEQUENCER
  // lna_en is the first synchroniser stage for a rise of cal_en, and the state's low bit, which
  // leaves IDLE at E1, is the second. Only that bit samples lna_en, so if lna_en resolves late after
  // E0 the LNA turns off by E1 at the latest and the search still starts at E1. The gate ahead of
  // lna_en is safe, since cal_en is its only asynchronous input.
  logic armed;              // a low was seen, so the next rise starts a search

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state  <= IDLE;
      lna_en <= 1'b1;
      armed  <= 1'b0;
      done   <= 1'b0;
    end else begin
      case (state)
        IDLE:    if (!lna_en) state <= START;
        START:   state <= DECIDE5;
        DECIDE5: state <= DECIDE4;
        DECIDE4: state <= DECIDE3;
        DECIDE3: state <= DECIDE2;
        DECIDE2: state <= DECIDE1;
        DECIDE1: state <= DECIDE0;
        default: state <= IDLE;
      endcase

      if (lna_en) lna_en <= !(cal_en && armed);
      else        lna_en <= state == DECIDE0;

      armed <= idle && (armed || low_seen);
      done  <= state == DECIDE0 || (done && !low_seen);
    end

  assign half = !idle;

  // The comparator strobes at the six edges after START begins.
  assign cmp_clk_en = !idle && state != DECIDE0;

  // DECISION REGISTER
  // The bit under decision follows the comparator through a mux while the bit below it is set, so
  // the baseband gets nearly a whole period to settle. The decision is stored at the falling edge,
  // long after the comparator has resolved, so the stored bit already equals the mux output when
  // the state moves on and the code cannot glitch.
  logic [5:0] decided;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)      decided <= 6'b100000;
    else if (deciding) decided[bit_index] <= cmp;

  always_comb begin
    code = decided;
    if (state == START) begin
      code = 6'b100000;
    end else if (deciding) begin
      for (int i = 0; i < 6; i++) begin
        if (i == int'(bit_index))          code[i] = cmp;
        else if (i == int'(bit_index) - 1) code[i] = 1'b1;
        else if (i < int'(bit_index))      code[i] = 1'b0;
      end
    end
  end

  // COMPARATOR CLOCK GATE
  // A falling-edge flop holds the enable where a latch would, because the flow maps a latch with a
  // reset into a plain latch whose gate takes reset_n, and that fails its clock-gating check.
  logic gate_enable;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) gate_enable <= 1'b0;
    else          gate_enable <= cmp_clk_en;

  assign cmp_clk = clk && gate_enable;

endmodule
