`timescale 1ns / 1ps

module control_tb;

  localparam time CLOCK_PERIOD = 100ns;
  localparam int TRIM_EDGES = 37;  // trim rise to trim_done, synchroniser included
  localparam int TRIM_LIMIT = 40;
  localparam real MV_PER_CODE = 3.2;
  localparam logic [4:0] SELECTS_30DB = 5'b01_001;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim;
  logic [2:0] g;
  logic       q;
  logic [7:0] code_in;
  logic       code_load;
  logic [7:0] d;
  logic       sel1_x2, sel1_x4, sel2_x2, sel2_x4, sel2_x8;
  logic       az, strobe;
  logic       trim_done;
  logic [7:0] code;

  int targets[8] = '{0, 1, 37, 127, 128, 200, 254, 255};
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;

  control dut (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  wire [4:0] selects = {sel1_x2, sel1_x4, sel2_x2, sel2_x4, sel2_x8};
  wire [23:0] outputs = {d, selects, az, strobe, trim_done, code};

  // CHECKS
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  task automatic check_known(input string what);
    int count;
    count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    unknown_outputs += count;
    check(count == 0, $sformatf("%s: %0d unknown output bits (%b)", what, count, outputs));
  endtask

  // {sel1_x2, sel1_x4, sel2_x2, sel2_x4, sel2_x8}
  function automatic logic [4:0] decode(input logic [2:0] gain);
    case (gain)
      3'd0:    return 5'b00_000;
      3'd1:    return 5'b10_000;
      3'd2:    return 5'b01_000;
      3'd3:    return 5'b01_100;
      3'd4:    return 5'b01_010;
      default: return 5'b01_001;
    endcase
  endfunction

  // BEHAVIOURAL QUANTIZER
  // The latch output is unknown for a few nanoseconds after strobe rises and then holds until
  // the next strobe, so a sample taken at the wrong edge reads x or a stale decision.
  real crossing = 128.5;  // code at which the output crosses zero
  logic [7:0] code_at_az;

  always @(posedge az) code_at_az = d;

  always @(posedge strobe) begin
    check(d == code_at_az, $sformatf("d moved from %0d to %0d between az and strobe", code_at_az, d));
    check(!az, "az high at strobe");
    q = 1'bx;
    #5ns q = (real'(d) - crossing) * MV_PER_CODE > 0.0;
  end

  // TRIM RUN
  // Raises trim at an odd phase of the clock and checks every cycle up to trim_done against the
  // sequence: two synchroniser cycles, the start cycle, eight decisions of settle, az, amplify and
  // strobe, and the finish cycle.
  task automatic run_trim(input real crossing_code, input int expected, input logic [2:0] gain,
                          input bit disturb);
    int edges;
    int step;
    int bit_index;
    bit done_seen;

    crossing = crossing_code;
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

      if (disturb && step == 10) begin
        code_in = 8'h33;
        code_load = 1'b1;
        trim = 1'b0;
      end else if (disturb && step == 11) begin
        code_load = 1'b0;
        trim = 1'b1;
      end

      if (step < 0) begin
        check(selects == decode(gain), $sformatf("selects %b before the search, g = %0d", selects, gain));
      end else if (!trim_done) begin
        check(selects == SELECTS_30DB, $sformatf("selects %b during the search, g = %0d", selects, gain));
        check(az == (step % 4 == 2 && step <= 32), $sformatf("az = %b at step %0d", az, step));
        check(strobe == (step % 4 == 0 && step >= 4 && step <= 32),
              $sformatf("strobe = %b at step %0d", strobe, step));
        if (step % 4 == 1 && step <= 29) begin
          bit_index = 7 - step / 4;
          check(d[bit_index] && (d & ((8'd1 << bit_index) - 8'd1)) == 8'd0,
                $sformatf("trial code %b at step %0d", d, step));
        end
      end else begin
        done_seen = 1'b1;
      end
    end

    check(done_seen, $sformatf("no trim_done within %0d cycles", edges));
    check(edges == TRIM_EDGES && edges <= TRIM_LIMIT,
          $sformatf("trim took %0d cycles, %0d expected", edges, TRIM_EDGES));
    check(int'(code) >= expected - 1 && int'(code) <= expected + 1,
          $sformatf("code %0d, %0d expected", code, expected));
    check(d == code, $sformatf("d %0d differs from code %0d", d, code));
    check(!az && !strobe, "az or strobe left high");
    check(selects == decode(gain), $sformatf("selects %b after the search, g = %0d", selects, gain));
    check_known("after the search");

    // no second search while trim stays high
    done_seen = 1'b1;
    repeat (TRIM_LIMIT) begin
      @(posedge clk);
      #1ns;
      done_seen &= trim_done;
    end
    check(done_seen && code == d, "search restarted with trim held high");
  endtask

  // STIMULUS
  initial begin
    rst_n = 1'b0;
    trim = 1'b0;
    g = 3'd0;
    q = 1'b0;
    code_in = 8'd0;
    code_load = 1'b0;

    // RESET
    #10ns;
    check_known("in reset before any clock");
    repeat (3) @(posedge clk);
    #1ns;
    check_known("in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1ns;
    check_known("after reset");
    check(d == 8'h80 && code == 8'h80, $sformatf("reset code %0d, d %0d", code, d));
    check(!trim_done && !az && !strobe, "trim_done, az or strobe high after reset");

    // GAIN DECODE
    for (int gain = 0; gain < 8; gain++) begin
      g = gain[2:0];
      #1ns;
      check(selects == decode(g), $sformatf("g = %0d gives selects %b", gain, selects));
    end

    // SEARCH
    // Each target code is trimmed from a different gain code, g = 0 first.
    for (int i = 0; i < 8; i++) run_trim(targets[i] + 0.5, targets[i], i[2:0], 1'b0);
    run_trim(81.2, 81, 3'd0, 1'b0);
    run_trim(81.9, 81, 3'd0, 1'b0);

    // CODE LOAD
    @(negedge clk);
    code_in = 8'h5a;
    code_load = 1'b1;
    @(negedge clk);
    code_load = 1'b0;
    check(code == 8'h5a && d == 8'h5a, $sformatf("code_load gave code %0d, d %0d", code, d));
    check(trim_done, "code_load cleared trim_done");

    // A load and a second trim edge during a search are both ignored.
    run_trim(166.5, 166, 3'd2, 1'b1);

    // RESET DURING A SEARCH
    // Reset lands mid-cycle with trim still high, and no search may follow its release.
    crossing = 50.5;
    g = 3'd4;
    trim = 1'b0;
    repeat (3) @(posedge clk);
    trim = 1'b1;
    repeat (15) @(posedge clk);
    #30ns rst_n = 1'b0;
    #1ns;
    check_known("after reset during a search");
    check(d == 8'h80 && code == 8'h80 && !trim_done && !az && !strobe,
          $sformatf("reset during a search left code %0d, d %0d, trim_done %b", code, d, trim_done));
    check(selects == decode(g), $sformatf("selects %b in reset, g = %0d", selects, g));
    @(negedge clk) rst_n = 1'b1;
    begin
      bit quiet;
      quiet = 1'b1;
      repeat (TRIM_LIMIT + 5) begin
        @(posedge clk);
        #1ns;
        quiet &= !trim_done && !az && !strobe && d == 8'h80 && selects == decode(g);
      end
      check(quiet, "a search started on reset release with trim held high");
    end
    check_known("after reset release");
    run_trim(50.5, 50, 3'd4, 1'b0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "timeout");
  end

endmodule
