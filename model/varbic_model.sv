// Real-number model of the IF chain from the trim DAC to the quantizer.
`timescale 1ns / 1ps

module varbic_model (
    input  real        iin,  // differential Norton current, half the difference of the pin currents (A)
    input  logic       en,
    input  logic [7:0] d,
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

  // PARAMETER FILE
  task automatic load(input string path);
    int    file;
    int    count;
    int    missing;
    string line;
    string name;
    real   value;
    logic [29:0] seen;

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
        else $fatal(1, "varbic_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);

    missing = 30 - $countones(seen);
    if (missing != 0) $fatal(1, "varbic_model: %0d parameters missing from %s", missing, path);
    for (int k = 0; k < 3; k++) if (f1[k] <= 0.0) $fatal(1, "varbic_model: f1 must be positive");
    for (int k = 0; k < 4; k++) if (f2[k] <= 0.0) $fatal(1, "varbic_model: f2 must be positive");
    if (v_swing <= 0.0) $fatal(1, "varbic_model: v_swing must be positive");
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "varbic_model: no +parameters=FILE");
    load(path);
  end

  // DAC
  function automatic real dac_current(input logic [7:0] code);
    real current;
    current = dac_zero;
    for (int k = 0; k < 8; k++) if (code[k]) current += dac_bit[k];
    return current;
  endfunction

  // GAIN SETTINGS
  // The largest select wins, as the switch groups of both stages overlap.
  int stage1;
  int stage2;
  assign stage1 = sel1_x4 ? 2 : sel1_x2 ? 1 : 0;
  assign stage2 = sel2_x8 ? 3 : sel2_x4 ? 2 : sel2_x2 ? 1 : 0;

  // STAGES
  // Each stage settles towards its target with one pole; the output stage clamps at the swing.
  real i_stage1 = 0.0;
  real v_stage2 = 0.0;
  real i_target1;
  real v_target2;

  always #1 begin
    if (en === 1'b1) begin
      i_target1 = a1[stage1] * (iin + dac_current(d) - dac_current(MID_SCALE) + i_offset1);
      v_target2 = r2[stage2] * (i_stage1 + i_offset2[stage2]);
    end else begin
      i_target1 = 0.0;
      v_target2 = 0.0;
    end
    if (v_target2 > v_swing) v_target2 = v_swing;
    if (v_target2 < -v_swing) v_target2 = -v_swing;

    i_stage1 += (i_target1 - i_stage1) * (1.0 - $exp(-2.0 * PI * f1[stage1] * STEP_S));
    v_stage2 += (v_target2 - v_stage2) * (1.0 - $exp(-2.0 * PI * f2[stage2] * STEP_S));
    vod = v_stage2;
  end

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
