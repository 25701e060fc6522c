// Drives the channel model with up to four RF tones and writes BBOUT to a text file.
`timescale 1ns / 1ps

module tone_bench;

  localparam real PI = 3.14159265358979;

  // RUN SETTINGS
  // Tone k is +tone_k_hz=F (baseband offset from the LO) at +tone_k_emf=A (V peak of EMF).
  real    tone_0_hz = 0.0, tone_1_hz = 0.0, tone_2_hz = 0.0, tone_3_hz = 0.0;
  real    tone_0_emf = 0.0, tone_1_emf = 0.0, tone_2_emf = 0.0, tone_3_emf = 0.0;
  real    stop_ns = 1000.0;
  real    record_ns = 1.0;
  // Plusargs are read as integers, of which only the low bits are used.
  /* verilator lint_off UNUSEDSIGNAL */
  integer code_value = 32;
  integer half_value = 0;
  /* verilator lint_on UNUSEDSIGNAL */
  string  output_file = "model_tone.txt";

  real        rf_i = 0.0;
  real        rf_q = 0.0;
  real        offset_v = 0.0;
  logic       lna_en = 1'b1;
  logic [5:0] code;
  logic       half;
  logic       cmp_clk = 1'b0;
  real        bb_v;
  /* verilator lint_off UNUSEDSIGNAL */
  logic       cmp;                  // no strobes in a tone run
  /* verilator lint_on UNUSEDSIGNAL */

  rx_i_model channel (.*);

  integer handle;

  initial begin
    void'($value$plusargs("tone_0_hz=%f", tone_0_hz));
    void'($value$plusargs("tone_1_hz=%f", tone_1_hz));
    void'($value$plusargs("tone_2_hz=%f", tone_2_hz));
    void'($value$plusargs("tone_3_hz=%f", tone_3_hz));
    void'($value$plusargs("tone_0_emf=%f", tone_0_emf));
    void'($value$plusargs("tone_1_emf=%f", tone_1_emf));
    void'($value$plusargs("tone_2_emf=%f", tone_2_emf));
    void'($value$plusargs("tone_3_emf=%f", tone_3_emf));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("record_ns=%f", record_ns));
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("half=%d", half_value));
    void'($value$plusargs("output=%s", output_file));
    code = code_value[5:0];
    half = half_value[0];

    handle = $fopen(output_file, "w");
    if (handle == 0) begin
      $display("tone_bench: cannot open %s", output_file);
      $fatal(1);
    end
    $fdisplay(handle, "time bb_v");
  end

  // STIMULUS AND RECORD
  // The envelope is updated and BBOUT written half a step after each of the model's steps, so
  // neither races the model's update. BBOUT is written every record_ns to just past stop_ns.
  // Time is counted in steps because Verilator rounds $realtime to whole units in arithmetic.
  initial begin
    real t;
    real tone_hz [4], tone_emf [4];
    integer every, steps;
    every = $rtoi(record_ns / 0.25 + 0.5);
    if (every < 1) every = 1;
    #0.125;
    tone_hz = '{tone_0_hz, tone_1_hz, tone_2_hz, tone_3_hz};
    tone_emf = '{tone_0_emf, tone_1_emf, tone_2_emf, tone_3_emf};
    for (steps = 0; steps * 0.25 <= stop_ns + 0.1; steps++) begin
      t = (steps * 0.25 + 0.125) * 1.0e-9;
      rf_i = 0.0;
      rf_q = 0.0;
      for (int k = 0; k < 4; k++) begin
        rf_i += tone_emf[k] * $cos(2.0 * PI * tone_hz[k] * t);
        rf_q += tone_emf[k] * $sin(2.0 * PI * tone_hz[k] * t);
      end
      if (steps % every == 0) $fdisplay(handle, "%.12e %.12e", t, bb_v);
      #0.25;
    end
    $fclose(handle);
    $finish;
  end

endmodule
