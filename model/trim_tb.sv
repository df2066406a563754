// Trims of the chain model as the chip runs them: at one input, over the input range, or over random draws.
`timescale 1ns / 1ps

module trim_tb;

  localparam time CLOCK_PERIOD = 100ns;
  localparam int CYCLE_LIMIT = 60;

  real        iin = 0.0;
  logic       en = 1'b0;
  logic [2:0] g = 3'd0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       trim = 1'b0;
  logic [7:0] code_in = 8'd0;
  logic       code_load = 1'b0;
  real        vod;
  logic       trim_done;
  logic [7:0] code;
  int         cycles;

  varbic_chip u_chip (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // ONE TRIM
  // trim_done stays high from the last trim until the new search starts, two synchroniser
  // cycles after trim, so the search must be seen to start before its end is awaited.
  task automatic trim_once();
    @(negedge clk) trim = 1'b1;
    repeat (4) @(posedge clk);
    #1ns if (trim_done !== 1'b0) $fatal(1, "trim_tb: no search started");
    cycles = 4;
    while (trim_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      #1ns cycles++;
    end
    if (trim_done !== 1'b1 || $isunknown(code)) $fatal(1, "trim_tb: no code within %0d cycles", CYCLE_LIMIT);
    #500ns;
    @(negedge clk) trim = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  // NORMAL DRAWS
  int seed;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.141592653589793 * uniform());
  endfunction

  // AT ONE INPUT
  // From g = 0, as the model bench compares it with the transistors' search.
  task automatic single(input real iin_ua);
    g = 3'd0;
    iin = iin_ua * 1e-6;
    trim_once();
    $display("code = %0d", code);
    $display("trim_cycles = %0d", cycles);
    $display("vod_trimmed_mv = %.4f", 1e3 * vod);
  endtask

  // OVER THE INPUT RANGE
  task automatic sweep(input real first_ua, input real last_ua, input real step_ua);
    int points;
    if (step_ua <= 0.0) $fatal(1, "trim_tb: the step must be positive");
    points = $rtoi((last_ua - first_ua) / step_ua + 0.5) + 1;
    g = 3'd5;
    $display("iin_ua code vod_mv");
    for (int k = 0; k < points; k++) begin
      iin = (first_ua + k * step_ua) * 1e-6;
      trim_once();
      $display("%.4f %0d %.4f", iin * 1e6, code, 1e3 * vod);
    end
  endtask

  // OVER RANDOM DRAWS
  // Each draw takes a 25 C offset in codes, a drift to the corner at the output and a scale of
  // the DAC, trims at 30 dB, then applies the drift with the code held and reads the offset.
  task automatic draws(input int count, input real code_sigma, input real drift_sigma_mv,
                       input real scale_sigma, input real noise_mv);
    real base_offset;
    real base_bits[8];
    real lsb;
    real transresistance;

    base_offset = u_chip.u_model.i_offset1;
    lsb = 0.0;
    for (int k = 0; k < 8; k++) begin
      base_bits[k] = u_chip.u_model.dac_bit[k];
      lsb += base_bits[k] / 255.0;
    end
    transresistance = u_chip.u_model.a1[2] * u_chip.u_model.r2[3];
    u_chip.u_model.v_noise = 1e-3 * noise_mv;
    u_chip.u_model.noise_seed = seed;
    g = 3'd5;

    $display("draw offset25_na drift_na scale code offset_mv");
    for (int n = 0; n < count; n++) begin
      real offset25, drift, scale;
      offset25 = code_sigma * lsb * normal();
      drift = drift_sigma_mv * 1e-3 / transresistance * normal();
      scale = 1.0 + scale_sigma * normal();
      u_chip.u_model.i_offset1 = base_offset + offset25;
      for (int k = 0; k < 8; k++) u_chip.u_model.dac_bit[k] = scale * base_bits[k];
      u_chip.u_model.dac_zero = -127.5 * scale * lsb;
      trim_once();
      u_chip.u_model.i_offset1 = base_offset + offset25 + drift;
      #500ns;
      $display("%0d %.3f %.3f %.5f %0d %.4f", n, 1e9 * offset25, 1e9 * drift, scale, code, 1e3 * vod);
    end
  endtask

  // POWER-UP AND THE CHOSEN RUN
  initial begin
    real iin_ua, first_ua, last_ua, step_ua, code_sigma, drift_sigma_mv, scale_sigma, noise_mv;
    int  count;

    #200ns en = 1'b1;
    #100ns rst_n = 1'b1;
    #2700ns;

    if ($value$plusargs("iin_ua=%f", iin_ua)) begin
      single(iin_ua);
    end else if ($value$plusargs("first_ua=%f", first_ua)) begin
      if (!$value$plusargs("last_ua=%f", last_ua) || !$value$plusargs("step_ua=%f", step_ua))
        $fatal(1, "trim_tb: a sweep needs +first_ua, +last_ua and +step_ua");
      sweep(first_ua, last_ua, step_ua);
    end else if ($value$plusargs("draws=%d", count)) begin
      if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("code_sigma=%f", code_sigma)
          || !$value$plusargs("drift_sigma_mv=%f", drift_sigma_mv)
          || !$value$plusargs("scale_sigma=%f", scale_sigma) || !$value$plusargs("noise_mv=%f", noise_mv))
        $fatal(1, "trim_tb: draws need +seed, +code_sigma, +drift_sigma_mv, +scale_sigma and +noise_mv");
      draws(count, code_sigma, drift_sigma_mv, scale_sigma, noise_mv);
    end else begin
      $fatal(1, "trim_tb: give +iin_ua, +first_ua or +draws");
    end
    $finish(0);
  end

endmodule
