// Gain and phase trims of the pair model as the tester finds them, through the table port.
`timescale 1ns / 1ps

module pair_trim_tb;

  localparam time CLOCK_PERIOD = 100ns;
  localparam real GAIN_HZ = 1e6;
  localparam real PHASE_HZ = 10e6;
  localparam logic [5:0] GAIN_MID = 6'd32;
  localparam logic [4:0] PHASE_MID = 5'd16;

  real         iin_i = 0.0;
  real         iin_q = 0.0;
  logic        en = 1'b0;
  logic [2:0]  g = 3'd0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim = 1'b0;
  logic [7:0]  code_in = 8'd0;
  logic        load_i = 1'b0;
  logic        load_q = 1'b0;
  logic [2:0]  tab_addr = 3'd0;
  logic [10:0] tab_data = 11'd0;
  logic        tab_write = 1'b0;
  real         vod_i, vod_q;
  logic        trim_done;
  logic [7:0]  code_i, code_q;

  varbic_pair_chip u_chip (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // IMBALANCE
  // Q's tone over I's, and Q's output load beyond the block runs'
  real q_scale = 1.0;

  // Q AGAINST I
  task automatic write_entry(input logic [2:0] setting, input logic [5:0] gain, input logic [4:0] phase);
    @(negedge clk);
    tab_addr = setting;
    tab_data = {gain, phase};
    tab_write = 1'b1;
    @(negedge clk) tab_write = 1'b0;
    if (u_chip.gcode !== gain || u_chip.pcode !== phase)
      $fatal(1, "pair_trim_tb: entry %0d drives %0d and %0d, %0d and %0d written", setting, u_chip.gcode,
             u_chip.pcode, gain, phase);
  endtask

  task automatic ratio(input real frequency, output real gain_db, output real phase_deg);
    real magnitude_i, phase_i, magnitude_q, phase_q;
    u_chip.u_model_i.response(frequency, magnitude_i, phase_i);
    u_chip.u_model_q.response(frequency, magnitude_q, phase_q);
    gain_db = 20.0 * $log10(q_scale * magnitude_q / magnitude_i);
    phase_deg = phase_q - phase_i;
    if (phase_deg > 180.0) phase_deg -= 360.0;
    if (phase_deg < -180.0) phase_deg += 360.0;
  endtask

  // ONE SETTING
  // Six decisions on the sign of |Vod_q| - |Vod_i| at 1 MHz, then five on the phase of Q against
  // I at 10 MHz, each trial written into the setting's entry.
  task automatic search(input logic [2:0] setting, output logic [5:0] gain, output logic [4:0] phase);
    real gain_db, phase_deg;
    logic [5:0] gain_trial;
    logic [4:0] phase_trial;
    g = setting;

    gain = '0;
    for (int k = 5; k >= 0; k--) begin
      gain_trial = gain | (6'd1 << k);
      write_entry(setting, gain_trial, PHASE_MID);
      ratio(GAIN_HZ, gain_db, phase_deg);
      if (gain_db < 0.0) gain = gain_trial;
    end

    phase = '0;
    for (int k = 4; k >= 0; k--) begin
      phase_trial = phase | (5'd1 << k);
      write_entry(setting, gain, phase_trial);
      ratio(PHASE_HZ, gain_db, phase_deg);
      if (phase_deg > 0.0) phase = phase_trial;
    end
    write_entry(setting, gain, phase);
  endtask

  // TRIM STEPS
  // Q against I over every code of one trim at the 30 dB setting, the other trim at mid-scale
  task automatic steps();
    real gain_db, phase_deg, unused;
    g = 3'd5;
    for (int code = 0; code < 64; code++) begin
      write_entry(3'd5, code[5:0], PHASE_MID);
      ratio(GAIN_HZ, gain_db, unused);
      $display("gain_code%0d_db = %.6f", code, gain_db);
    end
    for (int code = 0; code < 32; code++) begin
      write_entry(3'd5, GAIN_MID, code[4:0]);
      ratio(PHASE_HZ, unused, phase_deg);
      $display("phase_code%0d_deg = %.6f", code, phase_deg);
    end
  endtask

  // DRAWS
  // Each line of the file gives a draw's mismatch at one setting as the iq bench measures it
  // before trim: Q against I at mid-scale, in dB at 1 MHz and in degrees at 10 MHz. The gain
  // goes into Q's tone and the phase into Q's output load, then the setting is searched and
  // the residue judged from 1 to 25 MHz in the same model.
  function automatic real image_rejection(input real gain_db, input real phase_deg);
    real r, c;
    r = 10.0 ** (gain_db / 20.0);
    c = 2.0 * r * $cos(phase_deg * 3.141592653589793 / 180.0);
    return 10.0 * $log10((1.0 + c + r * r) / (1.0 - c + r * r));
  endfunction

  task automatic draws(input string path);
    int file, count, draw, setting, lines;
    real target_gain, target_phase, gain_db, phase_deg, unused, slope, worst_gain, worst_phase, rejection;
    logic [5:0] gain;
    logic [4:0] phase;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "pair_trim_tb: cannot open %s", path);
    $display("draw setting gain_code phase_code gain_db phase_deg rejection_db");
    lines = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %d %f %f\n", draw, setting, target_gain, target_phase);
      if (count <= 0 && $feof(file)) break;
      if (count != 4 || setting < 0 || setting > 5) $fatal(1, "pair_trim_tb: unreadable draw in %s", path);
      lines++;
      g = setting[2:0];
      write_entry(setting[2:0], GAIN_MID, PHASE_MID);

      // gain into Q's tone, phase into Q's load by Newton steps
      q_scale = 1.0;
      u_chip.u_model_q.c_load_extra = 0.0;
      ratio(GAIN_HZ, gain_db, unused);
      q_scale = 10.0 ** ((target_gain - gain_db) / 20.0);
      for (int k = 0; k < 4; k++) begin
        ratio(PHASE_HZ, unused, phase_deg);
        u_chip.u_model_q.c_load_extra += 1e-15;
        ratio(PHASE_HZ, unused, slope);
        u_chip.u_model_q.c_load_extra -= 1e-15;
        slope = (slope - phase_deg) / 1e-15;
        u_chip.u_model_q.c_load_extra -= (phase_deg - target_phase) / slope;
      end
      ratio(PHASE_HZ, unused, phase_deg);
      if ((phase_deg - target_phase) > 1e-4 || (target_phase - phase_deg) > 1e-4)
        $fatal(1, "pair_trim_tb: draw %0d at setting %0d does not reach its phase", draw, setting);

      search(setting[2:0], gain, phase);
      worst_gain = 0.0;
      worst_phase = 0.0;
      rejection = 300.0;
      for (int megahertz = 1; megahertz <= 25; megahertz++) begin
        ratio(megahertz * 1e6, gain_db, phase_deg);
        if ($abs(gain_db) > worst_gain) worst_gain = $abs(gain_db);
        if ($abs(phase_deg) > worst_phase) worst_phase = $abs(phase_deg);
        if (image_rejection(gain_db, phase_deg) < rejection) rejection = image_rejection(gain_db, phase_deg);
      end
      $display("%0d %0d %0d %0d %.5f %.5f %.3f", draw, setting, gain, phase, worst_gain, worst_phase, rejection);
    end
    $fclose(file);
    if (lines == 0) $fatal(1, "pair_trim_tb: no draws in %s", path);
  endtask

  // POWER-UP AND THE SEARCHES
  initial begin
    real c_extra_q, gain_db, phase_deg, unused;
    string path;
    logic [5:0] gain;
    logic [4:0] phase;

    if (!$value$plusargs("q_scale=%f", q_scale)) q_scale = 1.0;
    if (!$value$plusargs("c_extra_q=%f", c_extra_q)) c_extra_q = 0.0;
    if (q_scale <= 0.0) $fatal(1, "pair_trim_tb: q_scale must be positive");
    u_chip.u_model_q.c_load_extra = c_extra_q;

    #200ns en = 1'b1;
    #100ns rst_n = 1'b1;
    repeat (3) @(posedge clk);

    if ($test$plusargs("steps")) begin
      steps();
      $finish(0);
    end
    if ($value$plusargs("draws=%s", path)) begin
      draws(path);
      $finish(0);
    end

    for (int setting = 0; setting < 6; setting++) begin
      g = setting[2:0];
      write_entry(setting[2:0], GAIN_MID, PHASE_MID);
      ratio(GAIN_HZ, gain_db, unused);
      ratio(PHASE_HZ, unused, phase_deg);
      $display("pretrim_gain_g%0d_db = %.6f", setting, gain_db);
      $display("pretrim_phase_g%0d_deg = %.6f", setting, phase_deg);
      search(setting[2:0], gain, phase);
      $display("gain_code_g%0d = %0d", setting, gain);
      $display("phase_code_g%0d = %0d", setting, phase);
    end
    $finish(0);
  end

endmodule
