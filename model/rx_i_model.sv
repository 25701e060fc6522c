// Real-number model of the nitpick-zero I channel, from the RF source to BBOUT and the comparator.
`timescale 1ns / 1ps

module rx_i_model (
  input  real        rf_i,      // RF source EMF envelope about the LO, in phase (V peak)
  input  real        rf_q,      // the same, in quadrature (V peak)
  input  real        offset_v,  // output offset added to the characterised one (V), 0 normally
  input  logic       lna_en,
  input  logic [5:0] code,
  input  logic       half,
  input  logic       cmp_clk,
  output real        bb_v,      // differential BBOUT (V)
  output logic       cmp        // comparator decision, high when BBOUT_P > BBOUT_N
);

  localparam real STEP_NS = 0.25;
  localparam real PI = 3.14159265358979;

  // PARAMETERS
  // Typical values, from the model bench at tt; every one can be set by a plusarg of its name.
  real lna_gain_db      = 12.83;    // EMF/2 to the Gm gate, 915 MHz
  real mixer_gain_db    = 5.13;     // Gm gate to the filtered mixer outputs, referred to DC
  real bb_gain_db       = 14.50;    // filtered mixer outputs to BBOUT, DC
  real filter_pole1_mhz = 35.9;     // mixer output filter, two real poles
  real filter_pole2_mhz = 277.0;
  real bb_f0_mhz        = 78.7;     // BB amp with its load, a second-order section
  real bb_q             = 0.80;
  real iip3_dbm         = -18.6;    // available power at the RF pin
  real noise_nv         = 2.98;     // input-referred density at the source EMF, nV/rtHz
  real offset_mv        = -0.25;    // BBOUT with the LNA off and the DAC term removed
  real lna_shift_mv     = 0.0;      // BBOUT change when the LNA is enabled
  real dac_step_mv      = 4.80;     // BBOUT change for one code, average over the range
  real dac_error_0      = 0.0;      // segment k weighs 2^k (1 + dac_error_k)
  real dac_error_1      = 0.0;
  real dac_error_2      = 0.0;
  real dac_error_3      = 0.0;
  real dac_error_4      = 0.0;
  real dac_error_5      = 0.0;
  real half_step_mv     = 2.35;     // BBOUT change when the half-step cell changes sides
  real cmp_offset_mv    = -0.05;    // added to BBOUT at the decision
  real cmp_noise_mv     = 0.15;     // comparator's own noise, rms at its input
  real cal_noise_mv     = 0.51;     // BBOUT noise with the LNA off, rms, one draw a decision
  // The lint waiver is needed because $dist_normal's seed argument is not counted as a read.
  /* verilator lint_off UNUSEDSIGNAL */
  integer seed          = 1;
  /* verilator lint_on UNUSEDSIGNAL */

  initial begin
    void'($value$plusargs("lna_gain_db=%f", lna_gain_db));
    void'($value$plusargs("mixer_gain_db=%f", mixer_gain_db));
    void'($value$plusargs("bb_gain_db=%f", bb_gain_db));
    void'($value$plusargs("filter_pole1_mhz=%f", filter_pole1_mhz));
    void'($value$plusargs("filter_pole2_mhz=%f", filter_pole2_mhz));
    void'($value$plusargs("bb_f0_mhz=%f", bb_f0_mhz));
    void'($value$plusargs("bb_q=%f", bb_q));
    void'($value$plusargs("iip3_dbm=%f", iip3_dbm));
    void'($value$plusargs("noise_nv=%f", noise_nv));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("lna_shift_mv=%f", lna_shift_mv));
    void'($value$plusargs("dac_step_mv=%f", dac_step_mv));
    void'($value$plusargs("dac_error_0=%f", dac_error_0));
    void'($value$plusargs("dac_error_1=%f", dac_error_1));
    void'($value$plusargs("dac_error_2=%f", dac_error_2));
    void'($value$plusargs("dac_error_3=%f", dac_error_3));
    void'($value$plusargs("dac_error_4=%f", dac_error_4));
    void'($value$plusargs("dac_error_5=%f", dac_error_5));
    void'($value$plusargs("half_step_mv=%f", half_step_mv));
    void'($value$plusargs("cmp_offset_mv=%f", cmp_offset_mv));
    void'($value$plusargs("cmp_noise_mv=%f", cmp_noise_mv));
    void'($value$plusargs("cal_noise_mv=%f", cal_noise_mv));
    void'($value$plusargs("seed=%d", seed));
  end

  // NOISE DRAWS
  // $dist_normal returns an integer, so draws are taken in millionths of one sigma.
  function automatic real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // RF PATH
  // Conversion gain from the source EMF to BBOUT at DC: the available amplitude (EMF/2) through
  // the LNA, the mixer and the BB amp.
  function automatic real conversion_gain();
    conversion_gain = 0.5 * 10.0 ** ((lna_gain_db + mixer_gain_db + bb_gain_db) / 20.0);
  endfunction

  // Input IP3 as an EMF amplitude: twice the available peak voltage into 50 ohm.
  function automatic real ip3_emf();
    ip3_emf = 2.0 * $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (iip3_dbm / 10.0));
  endfunction

  // Envelope form of a memoryless compressive cubic, Y = X (1 - |X|^2 / A_ip3^2). Past its peak at
  // |X| = A_ip3 / sqrt(3) the cubic would fall again, so the output holds its peak there.
  function automatic real compressed(input real in_phase, input real quadrature);
    real magnitude_squared, limit_squared;
    magnitude_squared = in_phase * in_phase + quadrature * quadrature;
    limit_squared = ip3_emf() ** 2;
    if (magnitude_squared < limit_squared / 3.0)
      compressed = in_phase * (1.0 - magnitude_squared / limit_squared);
    else
      compressed = in_phase * (2.0 / 3.0) * $sqrt(limit_squared / (3.0 * magnitude_squared));
  endfunction

  // DAC
  // Code bit k steers 2^k units, so (2 b_k - 1) 2^k sums to 2 code - 63.
  function automatic real dac_mv(input logic [5:0] bits, input logic half_side);
    real errors [6];
    real units;
    errors = '{dac_error_0, dac_error_1, dac_error_2, dac_error_3, dac_error_4, dac_error_5};
    units = 0.0;
    for (int k = 0; k < 6; k++)
      units += (bits[k] ? 1.0 : -1.0) * (2.0 ** k) * (1.0 + errors[k]);
    dac_mv = units * dac_step_mv / 2.0 + (half_side ? -half_step_mv / 2.0 : half_step_mv / 2.0);
  endfunction

  // BASEBAND
  // Every term meets at the mixer outputs and passes the filter's two real poles and the BB amp's
  // second-order section, w0^2 / (s^2 + s w0 / Q + w0^2), its loops' poles being complex. The
  // section is stepped by the bilinear transform, whose frequency warping is under 0.2 % below
  // 100 MHz at this step.
  real target_v;
  real filter1_v        = 0.0;
  real filter2_v        = 0.0;
  real section_in [2]   = '{0.0, 0.0};
  real section_out [2]  = '{0.0, 0.0};
  real output_v         = 0.0;

  function automatic real pole_step(input real pole_mhz);
    pole_step = 1.0 - $exp(-2.0 * PI * pole_mhz * 1.0e6 * STEP_NS * 1.0e-9);
  endfunction

  function automatic real section_step(input real in_v);
    real k, w, a0, a1, a2, b0;
    k = 2.0 / (STEP_NS * 1.0e-9);
    w = 2.0 * PI * bb_f0_mhz * 1.0e6;
    a0 = k * k + w * k / bb_q + w * w;
    a1 = 2.0 * (w * w - k * k);
    a2 = k * k - w * k / bb_q + w * w;
    b0 = w * w;
    section_step = (b0 * (in_v + 2.0 * section_in[0] + section_in[1]) - a1 * section_out[0]
                    - a2 * section_out[1]) / a0;
    section_in[1] = section_in[0];
    section_in[0] = in_v;
    section_out[1] = section_out[0];
    section_out[0] = section_step;
  endfunction

  initial begin
    real noise_sigma, in_phase, quadrature;
    #0;
    // white noise of density noise_nv sampled every step: sigma = density x sqrt(Nyquist bandwidth)
    noise_sigma = noise_nv * 1.0e-9 * $sqrt(0.5 / (STEP_NS * 1.0e-9));
    forever begin
      target_v = (offset_mv - dac_mv(code, half)) * 1.0e-3 + offset_v;
      if (lna_en) begin
        in_phase = rf_i;
        quadrature = rf_q;
        if (noise_sigma > 0.0) begin
          in_phase += noise_sigma * normal();
          quadrature += noise_sigma * normal();
        end
        target_v += lna_shift_mv * 1.0e-3 + conversion_gain() * compressed(in_phase, quadrature);
      end
      filter1_v += (target_v - filter1_v) * pole_step(filter_pole1_mhz);
      filter2_v += (filter1_v - filter2_v) * pole_step(filter_pole2_mhz);
      output_v = section_step(filter2_v);
      bb_v = output_v;
      #(STEP_NS);
    end
  end

  // COMPARATOR
  // Decides on the level at the rising edge and shows it 1 ns later.
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    real decision_v;
    decision_v = output_v + cmp_offset_mv * 1.0e-3;
    if (cal_noise_mv > 0.0) decision_v += cal_noise_mv * 1.0e-3 * normal();
    if (cmp_noise_mv > 0.0) decision_v += cmp_noise_mv * 1.0e-3 * normal();
    cmp <= #1 (decision_v > 0.0);
  end

endmodule
