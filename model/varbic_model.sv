// Real-number model of the IF chain from the trim DAC to the quantizer.
`timescale 1ns / 1ps

module varbic_model #(
    parameter bit    TRIMS = 1'b0,  // gain trim at the input and phase trim at the output, as in the pair
    parameter string PARAMETERS = "parameters"  // plusarg that names the parameter file
) (
    input  real        iin,  // differential Norton current, half the difference of the pin currents (A)
    input  logic       en,
    input  logic [7:0] d,
    input  logic [5:0] gtrim,  // code at this channel's gain trim, unused without TRIMS
    input  logic [4:0] ptrim,  // code at this channel's phase trim, unused without TRIMS
    input  logic       sel1_x2,
    input  logic       sel1_x4,
    input  logic       sel2_x2,
    input  logic       sel2_x4,
    input  logic       sel2_x8,
    input  logic       az,
    input  logic       strobe,
    output real        vod,  // V
    output logic       q
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_S = 1e-9;  // integration step, matches the #1 below
  localparam time DECISION = 5ns;  // q is unknown while the latch regenerates
  localparam logic [7:0] MID_SCALE = 8'd128;
  localparam real R_SOURCE = 2000.0;  // the mixer's Norton resistance across the pins
  localparam int CHAIN_PARAMETERS = 30;
  localparam int TRIM_PARAMETERS = 31;

  // PARAMETERS
  // Set by load() from the "name value" file that the model bench writes at its corner.
  real a1[3];  // first stage current gain from the Norton current, x1 x2 x4
  real f1[3];  // first stage -3 dB frequency (Hz)
  real i_offset1;  // first stage offset referred to the input, DAC at mid-scale (A)
  real r2[4];  // second stage transresistance, x1 x2 x4 x8 (V/A)
  real f2[4];  // second stage -3 dB frequency (Hz)
  real i_offset2[4];  // second stage offset referred to its input (A)
  real dac_zero;  // DAC differential current at code 0 (A)
  real dac_bit[8];  // differential current added by each bit (A)
  real v_quantizer;  // quantizer threshold after auto-zero (V)
  real v_swing;  // largest differential output (V)

  // Trims, per lead or per output
  real r_in1[3];  // first stage closed-loop input resistance, x1 x2 x4 (Ohm)
  real l_in1[3];  // its rise with frequency as the loop gain falls, x1 x2 x4 (H)
  real c_pin_stage;  // on each pin in the stage run that gave a1, the source straight on X1 (F)
  real c_pin;  // on each pin with the gain trim at code 0 (F)
  real c_pin_slope;  // added at the pin with each siemens of branches on (F/S)
  real g_base;  // gain trim branches always on (S)
  real g_bit[6];  // branches of each code bit (S)
  real g_extra[5];  // branches on with bit 5 and a low bit (S)
  real r_out[4];  // second stage output resistance, x1 x2 x4 x8 (Ohm)
  real c_trim_off;  // phase trim with every bit off (F)
  real c_trim_bit[5];  // capacitance added by each bit (F)
  real c_load_extra = 0.0;  // a bench's output load beyond the block run's, set by a testbench (F)
  bit  loaded = 1'b0;

  // PARAMETER FILE
  task automatic load(input string path);
    int    file;
    int    count;
    int    missing;
    string line;
    string name;
    real   value;
    int    trim_bit;
    logic [CHAIN_PARAMETERS + TRIM_PARAMETERS - 1:0] seen;

    seen = '0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "varbic_model: cannot open %s", path);
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "varbic_model: unreadable line in %s: %s", path, line);
        if (name == "a1_x1") begin a1[0] = value; seen[0] = 1'b1; end
        else if (name == "a1_x2") begin a1[1] = value; seen[1] = 1'b1; end
        else if (name == "a1_x4") begin a1[2] = value; seen[2] = 1'b1; end
        else if (name == "f1_x1") begin f1[0] = value; seen[3] = 1'b1; end
        else if (name == "f1_x2") begin f1[1] = value; seen[4] = 1'b1; end
        else if (name == "f1_x4") begin f1[2] = value; seen[5] = 1'b1; end
        else if (name == "i_offset1") begin i_offset1 = value; seen[6] = 1'b1; end
        else if (name == "r2_x1") begin r2[0] = value; seen[7] = 1'b1; end
        else if (name == "r2_x2") begin r2[1] = value; seen[8] = 1'b1; end
        else if (name == "r2_x4") begin r2[2] = value; seen[9] = 1'b1; end
        else if (name == "r2_x8") begin r2[3] = value; seen[10] = 1'b1; end
        else if (name == "f2_x1") begin f2[0] = value; seen[11] = 1'b1; end
        else if (name == "f2_x2") begin f2[1] = value; seen[12] = 1'b1; end
        else if (name == "f2_x4") begin f2[2] = value; seen[13] = 1'b1; end
        else if (name == "f2_x8") begin f2[3] = value; seen[14] = 1'b1; end
        else if (name == "i_offset2_x1") begin i_offset2[0] = value; seen[15] = 1'b1; end
        else if (name == "i_offset2_x2") begin i_offset2[1] = value; seen[16] = 1'b1; end
        else if (name == "i_offset2_x4") begin i_offset2[2] = value; seen[17] = 1'b1; end
        else if (name == "i_offset2_x8") begin i_offset2[3] = value; seen[18] = 1'b1; end
        else if (name == "dac_zero") begin dac_zero = value; seen[19] = 1'b1; end
        else if (name == "dac_bit0") begin dac_bit[0] = value; seen[20] = 1'b1; end
        else if (name == "dac_bit1") begin dac_bit[1] = value; seen[21] = 1'b1; end
        else if (name == "dac_bit2") begin dac_bit[2] = value; seen[22] = 1'b1; end
        else if (name == "dac_bit3") begin dac_bit[3] = value; seen[23] = 1'b1; end
        else if (name == "dac_bit4") begin dac_bit[4] = value; seen[24] = 1'b1; end
        else if (name == "dac_bit5") begin dac_bit[5] = value; seen[25] = 1'b1; end
        else if (name == "dac_bit6") begin dac_bit[6] = value; seen[26] = 1'b1; end
        else if (name == "dac_bit7") begin dac_bit[7] = value; seen[27] = 1'b1; end
        else if (name == "v_quantizer") begin v_quantizer = value; seen[28] = 1'b1; end
        else if (name == "v_swing") begin v_swing = value; seen[29] = 1'b1; end
        else begin
          trim_bit = TRIMS ? load_trim(name, value) : -1;
          if (trim_bit < 0) $fatal(1, "varbic_model: unknown parameter %s in %s", name, path);
          seen[trim_bit] = 1'b1;
        end
    end
    $fclose(file);

    missing = (TRIMS ? CHAIN_PARAMETERS + TRIM_PARAMETERS : CHAIN_PARAMETERS) - $countones(seen);
    if (missing != 0) $fatal(1, "varbic_model: %0d parameters missing from %s", missing, path);
    if (TRIMS) begin
      for (int k = 0; k < 3; k++) if (r_in1[k] <= 0.0) $fatal(1, "varbic_model: r_in1 must be positive");
      for (int k = 0; k < 4; k++) if (r_out[k] <= 0.0) $fatal(1, "varbic_model: r_out must be positive");
      if (g_base <= 0.0) $fatal(1, "varbic_model: g_base must be positive");
    end
    for (int k = 0; k < 3; k++) if (f1[k] <= 0.0) $fatal(1, "varbic_model: f1 must be positive");
    for (int k = 0; k < 4; k++) if (f2[k] <= 0.0) $fatal(1, "varbic_model: f2 must be positive");
    if (v_swing <= 0.0) $fatal(1, "varbic_model: v_swing must be positive");
  endtask

  // Trim parameters take bits 30 and up of seen. The bit of a known name is returned, else -1.
  function automatic int load_trim(input string name, input real value);
    int k;
    k = CHAIN_PARAMETERS;
    for (int m = 0; m < 3; m++) if (name == $sformatf("r_in1_x%0d", 1 << m)) begin r_in1[m] = value; return k + m; end
    k += 3;
    for (int m = 0; m < 3; m++) if (name == $sformatf("l_in1_x%0d", 1 << m)) begin l_in1[m] = value; return k + m; end
    k += 3;
    if (name == "c_pin_stage") begin c_pin_stage = value; return k; end
    k += 1;
    if (name == "c_pin") begin c_pin = value; return k; end
    k += 1;
    if (name == "c_pin_slope") begin c_pin_slope = value; return k; end
    k += 1;
    if (name == "g_base") begin g_base = value; return k; end
    k += 1;
    for (int m = 0; m < 6; m++) if (name == $sformatf("g_bit%0d", m)) begin g_bit[m] = value; return k + m; end
    k += 6;
    for (int m = 0; m < 5; m++) if (name == $sformatf("g_extra%0d", m)) begin g_extra[m] = value; return k + m; end
    k += 5;
    for (int m = 0; m < 4; m++) if (name == $sformatf("r_out_x%0d", 1 << m)) begin r_out[m] = value; return k + m; end
    k += 4;
    if (name == "c_trim_off") begin c_trim_off = value; return k; end
    k += 1;
    for (int m = 0; m < 5; m++) if (name == $sformatf("c_trim_bit%0d", m)) begin c_trim_bit[m] = value; return k + m; end
    return -1;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs({PARAMETERS, "=%s"}, path)) $fatal(1, "varbic_model: no +%s=FILE", PARAMETERS);
    load(path);
    loaded = 1'b1;
    apply_trims();
  end

  // DAC
  function automatic real dac_current(input logic [7:0] code);
    real current;
    current = dac_zero;
    for (int k = 0; k < 8; k++) if (code[k]) current += dac_bit[k];
    return current;
  endfunction

  // GAIN TRIM
  // R_T of one lead is the unit over the branches that are on. The Norton current divides
  // between the source and the two leads into X1, and the DAC's current, injected at X1, between
  // pga1 and the leads back to the source. a1 was taken with the source straight on X1, so each
  // share is taken relative to R_T = 0.
  function automatic real r_trim(input logic [5:0] code);
    real conductance;
    conductance = g_base;
    for (int k = 0; k < 6; k++) if (code[k]) conductance += g_bit[k];
    if (code[5]) for (int k = 0; k < 5; k++) if (code[k]) conductance += g_extra[k];
    return 1.0 / conductance;
  endfunction

  function automatic real divider(input real r_t, input real r_in);
    return R_SOURCE / (R_SOURCE + 2.0 * (r_t + r_in));
  endfunction

  // The switches' channels of the branches that are on load the pin.
  function automatic real c_pin_trim(input logic [5:0] code);
    return c_pin + c_pin_slope * (1.0 / r_trim(code) - g_base);
  endfunction

  function automatic real dac_share(input real r_t, input real r_in);
    return (R_SOURCE + 2.0 * r_t) / (R_SOURCE + 2.0 * (r_t + r_in));
  endfunction

  // PHASE TRIM
  // The trim's capacitance and any extra load sit on the output with r_out, and their time
  // constant adds to that of the second stage.
  function automatic real c_trim(input logic [4:0] code);
    real capacitance;
    capacitance = c_trim_off;
    for (int k = 0; k < 5; k++) if (code[k]) capacitance += c_trim_bit[k];
    return capacitance;
  endfunction

  // GAIN SETTINGS
  // The largest select wins, as the switch groups of both stages overlap.
  int stage1;
  int stage2;
  assign stage1 = sel1_x4 ? 2 : sel1_x2 ? 1 : 0;
  assign stage2 = sel2_x8 ? 3 : sel2_x4 ? 2 : sel2_x2 ? 1 : 0;

  real input_share;  // Norton current and input offset into X1, against R_T = 0
  real dac_gain;  // DAC current into pga1, against R_T = 0
  real tau2;  // second stage time constant with the output's trim and load (s)
  real settle1, settle2;  // share of the way to its target that each stage goes in a step

  task automatic apply_trims();
    if (TRIMS) begin
      input_share = divider(r_trim(gtrim), r_in1[stage1]) / divider(0.0, r_in1[stage1]);
      dac_gain = dac_share(r_trim(gtrim), r_in1[stage1]) / dac_share(0.0, r_in1[stage1]);
      tau2 = 1.0 / (2.0 * PI * f2[stage2]) + r_out[stage2] * (c_trim(ptrim) + c_load_extra);
    end else begin
      input_share = 1.0;
      dac_gain = 1.0;
      tau2 = 1.0 / (2.0 * PI * f2[stage2]);
    end
    settle1 = 1.0 - $exp(-2.0 * PI * f1[stage1] * STEP_S);
    settle2 = 1.0 - $exp(-STEP_S / tau2);
  endtask

  // Taken only when a code, a setting or the load moves, so that a step costs no exponential.
  always @(gtrim, ptrim, stage1, stage2, c_load_extra, loaded) if (loaded) apply_trims();

  // STAGES
  // Each stage settles towards its target with one pole; the output stage clamps at the swing.
  real i_stage1 = 0.0;
  real v_stage2 = 0.0;
  real i_target1;
  real v_target2;

  always #1 begin
    if (en === 1'b1) begin
      i_target1 = a1[stage1] * (input_share * iin + dac_gain * dac_current(d) - dac_gain * dac_current(MID_SCALE)
                                + input_share * i_offset1);
      v_target2 = r2[stage2] * (i_stage1 + i_offset2[stage2]);
    end else begin
      i_target1 = 0.0;
      v_target2 = 0.0;
    end
    if (v_target2 > v_swing) v_target2 = v_swing;
    if (v_target2 < -v_swing) v_target2 = -v_swing;

    i_stage1 += (i_target1 - i_stage1) * settle1;
    v_stage2 += (v_target2 - v_stage2) * settle2;
    vod = v_stage2;
  end

  // SMALL-SIGNAL RESPONSE
  // Vod over the Norton current at one frequency, with the setting and codes in use. With the
  // trims, the source's share carries the pins' capacitance, so R_T moves its phase too.
  task automatic response(input real frequency, output real magnitude, output real phase_deg);
    real omega, re, im, next_re, next_im;
    real z_re, z_im, d_re, d_im, d0_re, d0_im;
    omega = 2.0 * PI * frequency;
    apply_trims();

    // stages: a1 r2 / ((1 + j f / f1) (1 + j omega tau2))
    re = a1[stage1] * r2[stage2];
    im = 0.0;
    complex_divide(re, im, 1.0, frequency / f1[stage1], re, im);
    complex_divide(re, im, 1.0, omega * tau2, re, im);

    // gain trim: D(R_T, C) / D(0, c_pin_stage), D(r, c) = Z / (Z + 2 (r + Z_in)),
    // Z = R_SOURCE / (1 + j omega R_SOURCE c / 2), Z_in = r_in1 + j omega l_in1
    if (TRIMS) begin
      complex_divide(R_SOURCE, 0.0, 1.0, omega * R_SOURCE * c_pin_trim(gtrim) / 2.0, z_re, z_im);
      complex_divide(z_re, z_im, z_re + 2.0 * (r_trim(gtrim) + r_in1[stage1]),
                     z_im + 2.0 * omega * l_in1[stage1], d_re, d_im);
      complex_divide(R_SOURCE, 0.0, 1.0, omega * R_SOURCE * c_pin_stage / 2.0, z_re, z_im);
      complex_divide(z_re, z_im, z_re + 2.0 * r_in1[stage1], z_im + 2.0 * omega * l_in1[stage1], d0_re, d0_im);
      complex_divide(d_re, d_im, d0_re, d0_im, next_re, next_im);
      complex_multiply(re, im, next_re, next_im, re, im);
    end

    magnitude = $sqrt(re * re + im * im);
    phase_deg = 180.0 / PI * $atan2(im, re);
  endtask

  task automatic complex_multiply(input real a_re, input real a_im, input real b_re, input real b_im,
                                  output real re, output real im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic complex_divide(input real a_re, input real a_im, input real b_re, input real b_im,
                                output real re, output real im);
    real size;
    size = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / size;
    im = (a_im * b_re - a_re * b_im) / size;
  endtask

  // QUANTIZER
  // Auto-zero leaves the threshold v_quantizer; the latch takes its decision as strobe rises.
  // v_noise is the chain's rms output noise at that moment. It is no block run's figure, so it
  // stays zero unless a testbench sets it from the noise bench.
  real  v_noise = 0.0;  // V rms
  int   noise_seed = 1;
  logic decision;

  function automatic real noise_draw();
    return v_noise == 0.0 ? 0.0 : v_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  initial q = 1'b0;

  always @(posedge strobe) begin
    decision = en === 1'b1 && vod + noise_draw() > v_quantizer;
    q = 1'bx;
    #DECISION q = decision;
  end

  always @(negedge en) q = 1'b0;

endmodule
