`timescale 1ns / 1ps

module logic_tb;

  localparam time CLOCK_PERIOD = 100ns;
  localparam int TRIM_EDGES = 37;  // trim rise to trim_done, synchroniser included
  localparam int TRIM_LIMIT = 40;
  localparam int SETTLE_CYCLES = 3;
  localparam int MESSAGE_LIMIT = 60;
  localparam real MV_PER_CODE = 3.2;  // at 30 dB
  localparam real VOD_AGREEMENT = 0.05e-3;  // V, the same code read twice
  localparam logic [2:0] GAIN_30DB = 3'd5;
  localparam logic [4:0] SELECTS_30DB = 5'b01_001;
  localparam int CURRENTS = 11;

  // Codes from 0 to 255 at 30 dB, with both ends driven past the DAC's range.
  real currents_ua[CURRENTS] = '{9.0, 6.3, 6.2, 3.0, 1.5, 0.0, -1.0, -4.0, -6.2, -6.3, -9.0};

  real        iin = 0.0;
  logic       en = 1'b0;
  logic [2:0] g = 3'd0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim = 1'b1;
  logic [7:0] code_in = 8'd0;
  logic       code_load = 1'b0;
  real        vod;
  logic       trim_done;
  logic [7:0] code;

  varbic_chip u_chip (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  wire [7:0] d = u_chip.d;
  wire az = u_chip.az;
  wire strobe = u_chip.strobe;
  wire [4:0] selects = {u_chip.sel1_x2, u_chip.sel1_x4, u_chip.sel2_x2, u_chip.sel2_x4, u_chip.sel2_x8};
  wire [23:0] outputs = {d, selects, az, strobe, trim_done, code};

`include "logic_checks.svh"

  // UNKNOWN OUTPUTS
  // Every output bit of the logic is sampled 1 ns after each clock edge from the first reset on.
  // The figure counts the bits that were ever x or z.
  logic [23:0] unknown_seen = '0;
  bit watching = 1'b0;

  task automatic note_unknown(input string when);
    for (int k = 0; k < 24; k++) begin
      if ($isunknown(outputs[k]) && !unknown_seen[k]) begin
        unknown_seen[k] = 1'b1;
        $display("UNKNOWN at %0t, %s: output bit %0d of {d, selects, az, strobe, trim_done, code} is %b %s",
                 $time, setting, k, outputs[k], when);
      end
    end
  endtask

  always @(clk) begin
    #1ns;
    if (watching) note_unknown("");
  end

  // DECISIONS
  // The model's latch keeps the trial bit when vod is at or below its threshold as strobe rises.
  real threshold;
  real vod_at_strobe;
  logic [7:0] code_at_az;

  always @(posedge az) code_at_az = d;

  always @(posedge strobe) begin
    vod_at_strobe = vod;
    check(d == code_at_az, $sformatf("d moved from %0d to %0d between az and strobe", code_at_az, d));
    check(!az, "az high at strobe");
  end

  // MODEL TRANSFER
  // vod against d at 30 dB, each code written through code_in and code_load.
  real transfer[256];
  int  expected;
  bit  in_range;  // the threshold falls within the DAC's range

  task automatic measure_transfer();
    logic [2:0] gain;
    bit done_before;
    gain = g;
    done_before = trim_done;
    g = GAIN_30DB;
    @(negedge clk);
    code_in = 8'd0;
    code_load = 1'b1;
    repeat (SETTLE_CYCLES) @(negedge clk);
    for (int c = 0; c < 256; c++) begin
      @(negedge clk) code_in = c[7:0];
      @(posedge clk);
      #1ns;
      check(d == c[7:0] && code == c[7:0], $sformatf("code_load of %0d gave code %0d, d %0d", c, code, d));
      check(trim_done == done_before, "code_load changed trim_done");
      check(selects == SELECTS_30DB, $sformatf("selects %b with code_load at 30 dB", selects));
      #44ns transfer[c] = vod;
    end
    @(negedge clk) code_load = 1'b0;
    g = gain;

    for (int c = 1; c < 256; c++) begin
      check(transfer[c] >= transfer[c - 1],
            $sformatf("model vod falls from code %0d to %0d (%.4f mV, %.4f mV)", c - 1, c, 1e3 * transfer[c - 1],
                      1e3 * transfer[c]));
    end
    in_range = transfer[0] <= threshold && transfer[255] > threshold;
    expected = 0;
    for (int c = 0; c < 256; c++) if (transfer[c] <= threshold) expected = c;
  endtask

  function automatic real code_step(input int c);
    real step;
    step = 0.0;
    if (c < 255) step = transfer[c + 1] - transfer[c];
    if (c > 0 && transfer[c] - transfer[c - 1] > step) step = transfer[c] - transfer[c - 1];
    return step;
  endfunction

  // TRIM RUN
  // Raises trim at an odd phase of the clock and checks every cycle up to trim_done against the
  // sequence: two synchroniser cycles, the start cycle, eight decisions of settle, az, amplify and
  // strobe, and the finish cycle. Each decision is checked against vod at its strobe. vod30 is
  // the settled output at 30 dB with the code found.
  task automatic run_trim(input logic [2:0] gain, input bit disturb, input bit hold,
                          output logic [7:0] found, output real vod30);
    int edges;
    int step;
    int bit_index;
    bit done_seen;
    logic [7:0] kept;

    g = gain;
    trim = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #13ns trim = 1'b1;

    edges = 0;
    done_seen = 1'b0;
    while (!done_seen && edges < TRIM_LIMIT + 10) begin
      @(posedge clk);
      edges++;
      #1ns;
      step = edges - 3;

      // A load and a second trim edge during the search must both be ignored.
      if (disturb && step == 10) begin
        code_in = 8'h33;
        code_load = 1'b1;
        trim = 1'b0;
      end else if (disturb && step == 11) begin
        code_load = 1'b0;
        trim = 1'b1;
      end

      if (step < 0) begin
        check(selects == decode(gain), $sformatf("selects %b before the search", selects));
      end else if (!trim_done) begin
        check(selects == SELECTS_30DB, $sformatf("selects %b during the search", selects));
        check(az === (step % 4 == 2 && step <= 32), $sformatf("az %b at step %0d", az, step));
        check(strobe === (step % 4 == 0 && step >= 4 && step <= 32),
              $sformatf("strobe %b at step %0d", strobe, step));
        if (step % 4 == 1 && step <= 29) begin
          bit_index = 7 - step / 4;
          check(d[bit_index] && (d & ((8'd1 << bit_index) - 8'd1)) == 8'd0,
                $sformatf("trial code %b at step %0d", d, step));
        end
        if (step % 4 == 1 && step >= 5) begin
          bit_index = 8 - step / 4;
          kept = !(vod_at_strobe > threshold);
          check(d[bit_index] === kept[0],
                $sformatf("bit %0d is %b after vod %.4f mV at its strobe", bit_index, d[bit_index],
                          1e3 * vod_at_strobe));
        end
      end else begin
        done_seen = 1'b1;
      end
    end

    check(done_seen, $sformatf("no trim_done within %0d cycles", edges));
    check(edges == TRIM_EDGES && edges <= TRIM_LIMIT,
          $sformatf("trim took %0d cycles, %0d expected", edges, TRIM_EDGES));
    check(d == code, $sformatf("d %0d differs from code %0d", d, code));
    check(!az && !strobe, "az or strobe left high");
    check(selects == decode(gain), $sformatf("selects %b after the search", selects));
    found = code;

    // output at 30 dB
    g = GAIN_30DB;
    repeat (SETTLE_CYCLES) @(posedge clk);
    vod30 = vod;
    g = gain;
    #1ns;
    check(selects == decode(gain), $sformatf("selects %b after the return to the gain code", selects));

    // no second search while trim stays high
    if (hold) begin
      done_seen = 1'b1;
      repeat (TRIM_LIMIT) begin
        @(posedge clk);
        #1ns;
        done_seen &= trim_done && code == found && d == found && !az && !strobe && selects == decode(gain);
      end
      check(done_seen, "search restarted with trim held high");
    end
  endtask

  // The code found against the model's transfer, and the output it leaves at 30 dB.
  task automatic check_result(input logic [7:0] found, input real vod30);
    if (!in_range) begin
      check(found == expected[7:0], $sformatf("code %0d beyond the DAC's range, %0d expected", found, expected));
    end else begin
      check(int'(found) >= expected - 1 && int'(found) <= expected + 1,
            $sformatf("code %0d, %0d expected from the transfer", found, expected));
      check(magnitude(vod30) <= code_step(expected),
            $sformatf("vod %.4f mV at 30 dB after the trim, one code is %.4f mV", 1e3 * vod30,
                      1e3 * code_step(expected)));
    end
  endtask

  task automatic trim_and_check(input logic [2:0] gain, input bit disturb, input bit hold,
                                output logic [7:0] found);
    real vod30;
    setting = $sformatf("iin %.2f uA, g %0d", 1e6 * iin, gain);
    run_trim(gain, disturb, hold, found, vod30);
    check_result(found, vod30);
  endtask

  task automatic load_code(input logic [7:0] value);
    @(negedge clk);
    code_in = value;
    code_load = 1'b1;
    @(negedge clk);
    code_load = 1'b0;
    check(code == value && d == value, $sformatf("code_load of %0d gave code %0d, d %0d", value, code, d));
    check(trim_done, "code_load cleared trim_done");
    repeat (SETTLE_CYCLES) @(posedge clk);
  endtask

  // RESET RELEASE WITH TRIM HIGH
  // No search may start, and the logic must sit at its reset state for longer than a search.
  task automatic release_reset();
    bit quiet;
    @(negedge clk) rst_n = 1'b1;
    quiet = 1'b1;
    repeat (TRIM_LIMIT + 5) begin
      @(posedge clk);
      #1ns;
      quiet &= !trim_done && !az && !strobe && d == 8'h80 && code == 8'h80 && selects == decode(g);
    end
    check(quiet, "a search started on reset release with trim held high");
  endtask

  // STIMULUS
  initial begin
    logic [7:0] found, first, again;
    real vod30, vod_trimmed, vod_loaded;
    bit quiet;

    $timeformat(-9, 0, " ns", 0);
    iin = 1e-6 * currents_ua[4];

    // RESET
    // Reset is asserted just after power-up with trim already high, which must start no search
    // on release. The model has read its parameters by then.
    #1ns rst_n = 1'b0;
    threshold = u_chip.u_model.v_quantizer;
    #1ns watching = 1'b1;
    #8ns;
    note_unknown("in reset before any clock");
    check(d == 8'h80 && code == 8'h80, $sformatf("reset code %0d, d %0d", code, d));
    check(!trim_done && !az && !strobe, "trim_done, az or strobe high in reset");
    check(selects == decode(g), $sformatf("selects %b in reset", selects));
    #190ns en = 1'b1;
    #100ns;
    release_reset();

    // GAIN DECODE
    for (int gain = 0; gain < 8; gain++) begin
      g = gain[2:0];
      #1ns;
      check(selects == decode(g), $sformatf("g %0d gives selects %b", gain, selects));
    end
    g = 3'd0;

    // FIRST TRIM FROM G = 0
    // It runs before any load, so its code is checked once the transfer is known.
    setting = $sformatf("iin %.2f uA, g 0, first trim", 1e6 * iin);
    run_trim(3'd0, 1'b0, 1'b1, first, vod30);
    measure_transfer();
    check_result(first, vod30);

    // SEARCH FROM EVERY GAIN CODE
    for (int i = 0; i < CURRENTS; i++) begin
      iin = 1e-6 * currents_ua[i];
      setting = $sformatf("iin %.2f uA, transfer", currents_ua[i]);
      measure_transfer();
      for (int gain = 0; gain < 8; gain++) trim_and_check(gain[2:0], 1'b0, gain == 0 || gain == 7, found);
    end

    // SECOND TRIM
    iin = 1e-6 * currents_ua[7];
    setting = $sformatf("iin %.2f uA, transfer", currents_ua[7]);
    measure_transfer();
    trim_and_check(3'd0, 1'b0, 1'b0, first);
    trim_and_check(3'd0, 1'b0, 1'b0, again);
    check(again == first, $sformatf("second trim gave code %0d after %0d", again, first));

    // CODE LOAD
    // The output must move by the loaded codes at 30 dB and come back with the trimmed code.
    iin = 1e-6 * currents_ua[4];
    setting = $sformatf("iin %.2f uA, transfer", currents_ua[4]);
    measure_transfer();
    trim_and_check(GAIN_30DB, 1'b0, 1'b0, found);
    setting = $sformatf("iin %.2f uA, g %0d, code_load", 1e6 * iin, GAIN_30DB);
    vod_trimmed = vod;
    load_code(found + 8'd10);
    vod_loaded = vod;
    check(magnitude(vod_loaded - vod_trimmed - 10 * MV_PER_CODE * 1e-3) <= MV_PER_CODE * 1e-3,
          $sformatf("ten codes up moved vod by %.4f mV", 1e3 * (vod_loaded - vod_trimmed)));
    check(magnitude(vod_loaded - transfer[found + 10]) <= VOD_AGREEMENT,
          $sformatf("vod %.4f mV at code %0d, the transfer has %.4f mV", 1e3 * vod_loaded, found + 10,
                    1e3 * transfer[found + 10]));
    load_code(found - 8'd1);
    check(vod - vod_trimmed <= -0.5 * MV_PER_CODE * 1e-3 && vod - vod_trimmed >= -2.0 * MV_PER_CODE * 1e-3,
          $sformatf("one code down moved vod by %.4f mV", 1e3 * (vod - vod_trimmed)));
    load_code(found);
    check(magnitude(vod - vod_trimmed) <= VOD_AGREEMENT,
          $sformatf("vod %.4f mV with the trimmed code loaded back, %.4f mV after the trim", 1e3 * vod,
                    1e3 * vod_trimmed));
    load_code(8'h5a);

    // A load and a second trim edge during a search are both ignored.
    trim_and_check(3'd2, 1'b1, 1'b1, found);

    // EN LOW AND BACK
    // The logic must keep its code while the chain is off, and trim again once it is on.
    trim_and_check(GAIN_30DB, 1'b0, 1'b0, first);
    vod_trimmed = vod;
    setting = $sformatf("iin %.2f uA, g %0d, en low", 1e6 * iin, GAIN_30DB);
    @(negedge clk) en = 1'b0;
    quiet = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1ns;
      quiet &= code == first && d == first && trim_done && !az && !strobe && selects == SELECTS_30DB;
    end
    check(quiet, $sformatf("code %0d, d %0d with en low, %0d before", code, d, first));
    @(negedge clk) en = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    check(code == first && d == first && trim_done, $sformatf("code %0d, d %0d after en returned, %0d before",
                                                               code, d, first));
    check(magnitude(vod - vod_trimmed) <= VOD_AGREEMENT,
          $sformatf("vod %.4f mV after en returned, %.4f mV before", 1e3 * vod, 1e3 * vod_trimmed));
    trim_and_check(3'd0, 1'b0, 1'b0, again);
    check(again == first, $sformatf("trim after en returned gave code %0d, %0d before", again, first));

    // RESET DURING A SEARCH
    // Reset lands mid-cycle with trim still high, and no search may follow its release.
    iin = 1e-6 * currents_ua[3];
    setting = $sformatf("iin %.2f uA, transfer", currents_ua[3]);
    measure_transfer();
    setting = $sformatf("iin %.2f uA, g 4, reset during a search", 1e6 * iin);
    g = 3'd4;
    trim = 1'b0;
    repeat (3) @(posedge clk);
    trim = 1'b1;
    repeat (15) @(posedge clk);
    #30ns rst_n = 1'b0;
    #1ns;
    note_unknown("after reset during a search");
    check(d == 8'h80 && code == 8'h80 && !trim_done && !az && !strobe,
          $sformatf("reset during a search left code %0d, d %0d, trim_done %b", code, d, trim_done));
    check(selects == decode(g), $sformatf("selects %b in reset", selects));
    release_reset();
    trim_and_check(3'd4, 1'b0, 1'b1, found);

    if (failures > MESSAGE_LIMIT) $display("%0d more failed checks not listed", failures - MESSAGE_LIMIT);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

  // The whole run takes just under 1 ms of simulated time.
  initial begin
    #10ms;
    $fatal(1, "logic_tb: timeout after 10 ms of simulated time");
  end

endmodule
