`timescale 1ns / 1ps

module logic_iq_tb;

  localparam time CLOCK_PERIOD = 100ns;
  localparam int TRIM_EDGES = 37;  // trim rise to trim_done, synchroniser included
  localparam int TRIM_LIMIT = 40;
  localparam int SETTLE_CYCLES = 3;
  localparam int MESSAGE_LIMIT = 60;
  localparam real VOD_AGREEMENT = 0.05e-3;  // V, the same code read twice
  localparam real GAIN_MOVE_DB = 0.02;  // least move of a channel's gain from gain code 0 to 63
  localparam real PHASE_MOVE_DEG = 0.05;  // least move of its phase from phase code 0 to 31
  localparam logic [2:0] GAIN_30DB = 3'd5;
  localparam logic [4:0] SELECTS_30DB = 5'b01_001;
  localparam int ENTRIES = 6;
  localparam int ENTRY_30DB = 5;
  localparam logic [10:0] MID_SCALE = {6'd32, 5'd16};
  localparam int PAIRS = 4;

  // Currents of I and Q and the 30 dB entry searched with. Each pair of currents gives the two
  // channels different codes, and the pairs reach both ends of the DAC.
  real currents_i_ua[PAIRS] = '{1.5, 9.0, -9.0, -6.3};
  real currents_q_ua[PAIRS] = '{-1.0, -6.2, 6.3, 3.0};
  logic [10:0] entries_30db[PAIRS] = '{{6'd47, 5'd7}, {6'd63, 5'd31}, {6'd0, 5'd0}, {6'd21, 5'd18}};

  // Written through the port, one value a setting, none of them mid-scale
  logic [10:0] table_values[ENTRIES] = '{{6'd5, 5'd30}, {6'd17, 5'd9}, {6'd40, 5'd1}, {6'd58, 5'd22}, {6'd26, 5'd12},
                                         {6'd47, 5'd7}};

  real         iin_i = 0.0;
  real         iin_q = 0.0;
  logic        en = 1'b0;
  logic [2:0]  g = 3'd0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        trim = 1'b1;
  logic [7:0]  code_in = 8'd0;
  logic        load_i = 1'b0;
  logic        load_q = 1'b0;
  logic [2:0]  tab_addr = 3'd0;
  logic [10:0] tab_data = '0;
  logic        tab_write = 1'b0;
  real         vod_i;
  real         vod_q;
  logic        trim_done;
  logic [7:0]  code_i;
  logic [7:0]  code_q;

  varbic_pair_chip u_chip (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Index 0 is I and index 1 is Q. I's selects and phases drive the chip, Q's are left open
  // inside control_iq.
  wire [4:0] selects_i = {u_chip.sel1_x2, u_chip.sel1_x4, u_chip.sel2_x2, u_chip.sel2_x4, u_chip.sel2_x8};
  wire [4:0] selects_q = {u_chip.u_control.u_control_q.sel1_x2, u_chip.u_control.u_control_q.sel1_x4,
                          u_chip.u_control.u_control_q.sel2_x2, u_chip.u_control.u_control_q.sel2_x4,
                          u_chip.u_control.u_control_q.sel2_x8};
  wire [1:0][4:0] selects = {selects_q, selects_i};
  wire [1:0] az = {u_chip.u_control.u_control_q.az, u_chip.az};
  wire [1:0] strobe = {u_chip.u_control.u_control_q.strobe, u_chip.strobe};
  wire [1:0][7:0] d = {u_chip.d_q, u_chip.d_i};
  wire [1:0][7:0] code = {code_q, code_i};
  wire [5:0] gcode = u_chip.gcode;
  wire [4:0] pcode = u_chip.pcode;
  wire [50:0] outputs = {u_chip.d_i, u_chip.d_q, selects_i, u_chip.az, u_chip.strobe, trim_done, code_i, code_q,
                         gcode, pcode};

`include "logic_checks.svh"

  function automatic string name(input int channel);
    return channel == 0 ? "I" : "Q";
  endfunction

  function automatic real vod_of(input int channel);
    return channel == 0 ? vod_i : vod_q;
  endfunction

  function automatic int entry_for(input logic [2:0] gain);
    return gain > 3'd5 ? ENTRY_30DB : int'(gain);
  endfunction

  // The entry of the setting that the selects show
  function automatic int entry_selected(input logic [4:0] select);
    if (select[0]) return 5;
    if (select[1]) return 4;
    if (select[2]) return 3;
    if (select[3]) return 2;
    if (select[4]) return 1;
    return 0;
  endfunction

  // UNKNOWN OUTPUTS
  // Every output bit of control_iq is sampled 1 ns after each clock edge from the first reset on.
  // The figure counts the bits that were ever x or z.
  logic [50:0] unknown_seen = '0;
  bit watching = 1'b0;

  task automatic note_unknown(input string when);
    for (int k = 0; k < 51; k++) begin
      if ($isunknown(outputs[k]) && !unknown_seen[k]) begin
        unknown_seen[k] = 1'b1;
        $display({"UNKNOWN at %0t, %s: output bit %0d of {d_i, d_q, selects, az, strobe, trim_done, code_i, code_q, ",
                  "gcode, pcode} is %b %s"}, $time, setting, k, outputs[k], when);
      end
    end
  endtask

  always @(clk) begin
    #1ns;
    if (watching) note_unknown("");
  end

  // TRIM TABLE AS WRITTEN
  logic [10:0] written[ENTRIES];

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) for (int k = 0; k < ENTRIES; k++) written[k] <= MID_SCALE;
    else if (tab_write && tab_addr < ENTRIES) written[tab_addr] <= tab_data;
  end

  // Q's trims take the entry's codes and I's their complement.
  task automatic check_codes(input int entry, input string when);
    logic [10:0] value;
    value = written[entry];
    check(gcode === value[10:5] && pcode === value[4:0],
          $sformatf("gcode %0d, pcode %0d %s, entry %0d holds %0d, %0d", gcode, pcode, when, entry, value[10:5],
                    value[4:0]));
    check(u_chip.u_model_q.gtrim === gcode && u_chip.u_model_q.ptrim === pcode
          && u_chip.u_model_i.gtrim === ~gcode && u_chip.u_model_i.ptrim === ~pcode,
          $sformatf("trims of I %0d, %0d and of Q %0d, %0d from gcode %0d, pcode %0d %s", u_chip.u_model_i.gtrim,
                    u_chip.u_model_i.ptrim, u_chip.u_model_q.gtrim, u_chip.u_model_q.ptrim, gcode, pcode, when));
  endtask

  task automatic write_entry(input logic [2:0] address, input logic [10:0] value);
    @(negedge clk);
    tab_addr = address;
    tab_data = value;
    tab_write = 1'b1;
    @(negedge clk) tab_write = 1'b0;
  endtask

  // Every gain code against table_expected, read back through gcode and pcode.
  logic [10:0] table_expected[ENTRIES];

  task automatic check_table(input string when);
    logic [2:0] gain;
    logic [10:0] value;
    gain = g;
    for (int k = 0; k < 8; k++) begin
      g = k[2:0];
      #1ns;
      value = table_expected[entry_for(g)];
      check(gcode === value[10:5] && pcode === value[4:0],
            $sformatf("g %0d gives gcode %0d, pcode %0d %s, %0d, %0d expected", k, gcode, pcode, when, value[10:5],
                      value[4:0]));
      check_codes(entry_for(g), $sformatf("at g %0d %s", k, when));
    end
    g = gain;
  endtask

  // EVERY CYCLE
  // Sampled 40 ns after each rising edge, clear of every stimulus change. Q's selects and phases
  // must equal I's, and the codes must come from the entry that the selects pick.
  always @(posedge clk) begin
    #40ns;
    if (watching) begin
      check(selects_q === selects_i && az[1] === az[0] && strobe[1] === strobe[0],
            $sformatf("Q's selects %b, az %b, strobe %b against I's %b, %b, %b", selects_q, az[1], strobe[1],
                      selects_i, az[0], strobe[0]));
      check_codes(entry_selected(selects_i), $sformatf("with selects %b", selects_i));
    end
  end

  // DECISIONS
  // Each model's latch keeps the trial bit when its vod is at or below its threshold as strobe rises.
  real threshold[2];
  real vod_at_strobe[2];
  logic [1:0][7:0] code_at_az;

  always @(posedge u_chip.az) code_at_az = d;

  always @(posedge u_chip.strobe) begin
    vod_at_strobe[0] = vod_i;
    vod_at_strobe[1] = vod_q;
    check(d == code_at_az, $sformatf("d moved from %0d, %0d to %0d, %0d between az and strobe", code_at_az[0],
                                     code_at_az[1], d[0], d[1]));
    check(!u_chip.az, "az high at strobe");
  end

  // MODEL TRANSFERS
  // vod of both channels against d at 30 dB, each code written through code_in with both loads.
  // They hold for the 30 dB entry in the table while they are taken.
  real transfer[2][256];
  int  expected[2];
  bit  in_range[2];  // the threshold falls within the DAC's range

  task automatic measure_transfers();
    logic [2:0] gain;
    bit done_before;
    gain = g;
    done_before = trim_done;
    g = GAIN_30DB;
    @(negedge clk);
    code_in = 8'd0;
    load_i = 1'b1;
    load_q = 1'b1;
    repeat (SETTLE_CYCLES) @(negedge clk);
    for (int c = 0; c < 256; c++) begin
      @(negedge clk) code_in = c[7:0];
      @(posedge clk);
      #1ns;
      check(d == {2{c[7:0]}} && code == {2{c[7:0]}},
            $sformatf("load of %0d into both gave codes %0d, %0d, d %0d, %0d", c, code[0], code[1], d[0], d[1]));
      check(trim_done == done_before, "a load changed trim_done");
      check(selects_i == SELECTS_30DB, $sformatf("selects %b with both loads at 30 dB", selects_i));
      #44ns;
      transfer[0][c] = vod_i;
      transfer[1][c] = vod_q;
    end
    @(negedge clk);
    load_i = 1'b0;
    load_q = 1'b0;
    g = gain;

    for (int channel = 0; channel < 2; channel++) begin
      for (int c = 1; c < 256; c++) begin
        check(transfer[channel][c] >= transfer[channel][c - 1],
              $sformatf("%s model vod falls from code %0d to %0d (%.4f mV, %.4f mV)", name(channel), c - 1, c,
                        1e3 * transfer[channel][c - 1], 1e3 * transfer[channel][c]));
      end
      in_range[channel] = transfer[channel][0] <= threshold[channel] && transfer[channel][255] > threshold[channel];
      expected[channel] = 0;
      for (int c = 0; c < 256; c++) if (transfer[channel][c] <= threshold[channel]) expected[channel] = c;
    end
  endtask

  function automatic real code_step(input int channel, input int c);
    real step;
    step = 0.0;
    if (c < 255) step = transfer[channel][c + 1] - transfer[channel][c];
    if (c > 0 && transfer[channel][c] - transfer[channel][c - 1] > step)
      step = transfer[channel][c] - transfer[channel][c - 1];
    return step;
  endfunction

  // TRIM RUN
  // Raises trim at an odd phase of the clock and checks every cycle up to trim_done against the
  // sequence: two synchroniser cycles, the start cycle, eight decisions of settle, az, amplify and
  // strobe, and the finish cycle. Both channels run it in step, each decision checked against its
  // own vod at the strobe. The search ends with found and vod30, the settled outputs at 30 dB.
  logic [1:0][7:0] found;
  real vod30[2];

  task automatic run_trim(input logic [2:0] gain, input bit disturb, input bit hold);
    int edges;
    int step;
    int bit_index;
    bit done_seen;
    logic [7:0] kept;
    logic [7:0] bits;  // d of one channel
    logic [10:0] previous;  // the 30 dB entry ahead of each write during the search
    logic [10:0] other;  // written to the entry of g during the search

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

      // A load and a second trim edge during the search must both be ignored. A table write
      // must move the codes at once only when it hits the 30 dB entry.
      if (disturb) begin
        case (step)
          10: begin
            code_in = 8'h33;
            load_i = 1'b1;
            load_q = 1'b1;
            trim = 1'b0;
          end
          11: begin
            load_i = 1'b0;
            load_q = 1'b0;
            trim = 1'b1;
          end
          14: begin
            previous = written[ENTRY_30DB];
            other = ~previous;
            tab_addr = 3'(entry_for(gain));
            tab_data = other;
            tab_write = entry_for(gain) != ENTRY_30DB;
          end
          15: begin
            tab_write = 1'b0;
            check(gcode === previous[10:5] && pcode === previous[4:0],
                  $sformatf("gcode %0d, pcode %0d after a write to entry %0d during the search, %0d, %0d before",
                            gcode, pcode, entry_for(gain), previous[10:5], previous[4:0]));
          end
          18: begin
            previous = written[ENTRY_30DB];
            tab_addr = 3'(ENTRY_30DB);
            tab_data = {previous[10:5], ~previous[4:0]};
            tab_write = 1'b1;
          end
          19: begin
            tab_write = 1'b0;
            check(gcode === previous[10:5] && pcode === ~previous[4:0],
                  $sformatf("gcode %0d, pcode %0d after a write of %0d, %0d to the 30 dB entry during the search",
                            gcode, pcode, previous[10:5], ~previous[4:0]));
          end
          default: ;
        endcase
      end

      if (step < 0) begin
        check_codes(entry_for(gain), "before the search");
        for (int channel = 0; channel < 2; channel++)
          check(selects[channel] == decode(gain),
                $sformatf("%s selects %b before the search", name(channel), selects[channel]));
      end else if (!trim_done) begin
        check_codes(ENTRY_30DB, $sformatf("at step %0d of the search", step));
        for (int channel = 0; channel < 2; channel++) begin
          bits = d[channel];
          check(selects[channel] == SELECTS_30DB,
                $sformatf("%s selects %b during the search", name(channel), selects[channel]));
          check(az[channel] === (step % 4 == 2 && step <= 32),
                $sformatf("%s az %b at step %0d", name(channel), az[channel], step));
          check(strobe[channel] === (step % 4 == 0 && step >= 4 && step <= 32),
                $sformatf("%s strobe %b at step %0d", name(channel), strobe[channel], step));
          if (step % 4 == 1 && step <= 29) begin
            bit_index = 7 - step / 4;
            check(bits[bit_index] && (bits & ((8'd1 << bit_index) - 8'd1)) == 8'd0,
                  $sformatf("%s trial code %b at step %0d", name(channel), bits, step));
          end
          if (step % 4 == 1 && step >= 5) begin
            bit_index = 8 - step / 4;
            kept = !(vod_at_strobe[channel] > threshold[channel]);
            check(bits[bit_index] === kept[0],
                  $sformatf("%s bit %0d is %b after vod %.4f mV at its strobe", name(channel), bit_index,
                            bits[bit_index], 1e3 * vod_at_strobe[channel]));
          end
        end
      end else begin
        done_seen = 1'b1;
      end
    end

    check(done_seen, $sformatf("no trim_done within %0d cycles", edges));
    check(edges == TRIM_EDGES && edges <= TRIM_LIMIT,
          $sformatf("trim took %0d cycles, %0d expected", edges, TRIM_EDGES));
    for (int channel = 0; channel < 2; channel++) begin
      check(d[channel] == code[channel],
            $sformatf("%s d %0d differs from code %0d", name(channel), d[channel], code[channel]));
      check(!az[channel] && !strobe[channel], $sformatf("%s az or strobe left high", name(channel)));
      check(selects[channel] == decode(gain),
            $sformatf("%s selects %b after the search", name(channel), selects[channel]));
    end
    check_codes(entry_for(gain), "after the search");
    if (disturb && entry_for(gain) != ENTRY_30DB)
      check(gcode === other[10:5] && pcode === other[4:0],
            $sformatf("gcode %0d, pcode %0d after the search, %0d, %0d written to entry %0d during it", gcode, pcode,
                      other[10:5], other[4:0], entry_for(gain)));
    found = code;

    // outputs at 30 dB
    g = GAIN_30DB;
    repeat (SETTLE_CYCLES) @(posedge clk);
    vod30[0] = vod_i;
    vod30[1] = vod_q;
    g = gain;
    #1ns;
    check(selects_i == decode(gain), $sformatf("selects %b after the return to the gain code", selects_i));
    check_codes(entry_for(gain), "after the return to the gain code");

    // no second search while trim stays high
    if (hold) begin
      done_seen = 1'b1;
      repeat (TRIM_LIMIT) begin
        @(posedge clk);
        #1ns;
        done_seen &= trim_done && code == found && d == found && az == 2'b00 && strobe == 2'b00
                     && selects == {2{decode(gain)}};
      end
      check(done_seen, "search restarted with trim held high");
    end
  endtask

  // The code found against the model's transfer, and the output it leaves at 30 dB.
  task automatic check_result(input int channel);
    if (!in_range[channel]) begin
      check(found[channel] == expected[channel][7:0],
            $sformatf("%s code %0d beyond the DAC's range, %0d expected", name(channel), found[channel],
                      expected[channel]));
    end else begin
      check(int'(found[channel]) >= expected[channel] - 1 && int'(found[channel]) <= expected[channel] + 1,
            $sformatf("%s code %0d, %0d expected from the transfer", name(channel), found[channel],
                      expected[channel]));
      check(magnitude(vod30[channel]) <= code_step(channel, expected[channel]),
            $sformatf("%s vod %.4f mV at 30 dB after the trim, one code is %.4f mV", name(channel),
                      1e3 * vod30[channel], 1e3 * code_step(channel, expected[channel])));
    end
  endtask

  task automatic trim_and_check(input logic [2:0] gain, input bit disturb, input bit hold);
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, g %0d", 1e6 * iin_i, 1e6 * iin_q, gain);
    run_trim(gain, disturb, hold);
    check_result(0);
    check_result(1);
  endtask

  // CODE LOADS
  // Only the channels loaded take code_in, and each output follows its own transfer at 30 dB.
  task automatic load_codes(input bit to_i, input bit to_q, input logic [7:0] value);
    logic [1:0][7:0] held;
    logic [7:0] want;
    held = code;
    @(negedge clk);
    code_in = value;
    load_i = to_i;
    load_q = to_q;
    @(negedge clk);
    load_i = 1'b0;
    load_q = 1'b0;
    for (int channel = 0; channel < 2; channel++) begin
      want = (channel == 0 ? to_i : to_q) ? value : held[channel];
      check(code[channel] == want && d[channel] == want,
            $sformatf("%s code %0d, d %0d after a load of %0d with load_i %b, load_q %b, %0d expected", name(channel),
                      code[channel], d[channel], value, to_i, to_q, want));
    end
    check(trim_done, "a load cleared trim_done");
    repeat (SETTLE_CYCLES) @(posedge clk);
    #1ns;
    for (int channel = 0; channel < 2; channel++) begin
      check(magnitude(vod_of(channel) - transfer[channel][code[channel]]) <= VOD_AGREEMENT,
            $sformatf("%s vod %.4f mV at code %0d, the transfer has %.4f mV", name(channel), 1e3 * vod_of(channel),
                      code[channel], 1e3 * transfer[channel][code[channel]]));
    end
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
      quiet &= !trim_done && az == 2'b00 && strobe == 2'b00 && d == {2{8'h80}} && code == {2{8'h80}}
               && selects == {2{decode(g)}};
    end
    check(quiet, "a search started on reset release with trim held high");
  endtask

  // TRIMS IN THE MODEL
  // Q's trims take the codes and I's their complement, so raising the gain code raises Q's gain at
  // 1 MHz and lowers I's, and raising the phase code alone adds lag to Q at 10 MHz and takes it
  // from I.
  task automatic measure_response(input int channel, output real gain_db, output real phase_deg);
    real size, unused_phase;
    if (channel == 0) begin
      u_chip.u_model_i.response(1.0e6, size, unused_phase);
      u_chip.u_model_i.response(10.0e6, unused_phase, phase_deg);
    end else begin
      u_chip.u_model_q.response(1.0e6, size, unused_phase);
      u_chip.u_model_q.response(10.0e6, unused_phase, phase_deg);
    end
    gain_db = 20.0 * $log10(size);
  endtask

  task automatic check_trims_act();
    logic [10:0] codes[3];
    real gain[3][2], phase[3][2];
    real gain_db, phase_deg;
    real direction;
    codes = '{{6'd0, 5'd0}, {6'd63, 5'd0}, {6'd63, 5'd31}};
    g = GAIN_30DB;

    // Task outputs go through scalars, as Icarus fails on array elements there.
    for (int k = 0; k < 3; k++) begin
      write_entry(3'(ENTRY_30DB), codes[k]);
      #1ns;
      for (int channel = 0; channel < 2; channel++) begin
        measure_response(channel, gain_db, phase_deg);
        gain[k][channel] = gain_db;
        phase[k][channel] = phase_deg;
      end
    end

    for (int channel = 0; channel < 2; channel++) begin
      direction = channel == 0 ? -1.0 : 1.0;
      check(direction * (gain[2][channel] - gain[0][channel]) >= GAIN_MOVE_DB,
            $sformatf("%s gain at 1 MHz moves %.4f dB from codes 0, 0 to 63, 31, %s expected", name(channel),
                      gain[2][channel] - gain[0][channel], channel == 0 ? "a fall" : "a rise"));
      check(direction * (phase[1][channel] - phase[2][channel]) >= PHASE_MOVE_DEG,
            $sformatf("%s phase at 10 MHz moves %.4f deg from phase code 0 to 31, %s expected", name(channel),
                      phase[2][channel] - phase[1][channel], channel == 0 ? "less lag" : "more lag"));
    end
  endtask

  // STIMULUS
  initial begin
    logic [1:0][7:0] first;
    real vod_trimmed[2];
    bit quiet;

    $timeformat(-9, 0, " ns", 0);
    for (int k = 0; k < ENTRIES; k++) table_expected[k] = MID_SCALE;
    iin_i = 1e-6 * currents_i_ua[0];
    iin_q = 1e-6 * currents_q_ua[0];

    // RESET
    // Reset is asserted just after power-up with trim already high, which must start no search
    // on release. The models have read their parameters by then.
    #1ns rst_n = 1'b0;
    threshold[0] = u_chip.u_model_i.v_quantizer;
    threshold[1] = u_chip.u_model_q.v_quantizer;
    #1ns watching = 1'b1;
    #8ns;
    note_unknown("in reset before any clock");
    check(d == {2{8'h80}} && code == {2{8'h80}}, $sformatf("reset codes %0d, %0d, d %0d, %0d", code[0], code[1],
                                                            d[0], d[1]));
    check(!trim_done && az == 2'b00 && strobe == 2'b00, "trim_done, az or strobe high in reset");
    check(selects == {2{decode(g)}}, $sformatf("selects %b, %b in reset", selects[0], selects[1]));
    check_table("in reset");
    #190ns en = 1'b1;
    #100ns;
    release_reset();

    // GAIN DECODE
    for (int gain = 0; gain < 8; gain++) begin
      g = gain[2:0];
      #1ns;
      check(selects == {2{decode(g)}}, $sformatf("g %0d gives selects %b, %b", gain, selects[0], selects[1]));
    end
    g = 3'd0;

    // FIRST TRIM FROM G = 0
    // It runs on the table's reset values before any load, so its codes are checked once the
    // transfers are known.
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, g 0, first trim", 1e6 * iin_i, 1e6 * iin_q);
    run_trim(3'd0, 1'b0, 1'b1);
    measure_transfers();
    check_result(0);
    check_result(1);

    // TRIM TABLE
    // Addresses 6 and 7 and a write with tab_write low must change no entry.
    setting = "trim table";
    for (int k = 0; k < ENTRIES; k++) begin
      write_entry(k[2:0], table_values[k]);
      table_expected[k] = table_values[k];
    end
    @(negedge clk);
    check_table("after the writes");
    write_entry(3'd6, {6'd63, 5'd31});
    write_entry(3'd7, {6'd0, 5'd0});
    @(negedge clk);
    tab_addr = 3'd0;
    tab_data = {6'd63, 5'd0};
    repeat (2) @(negedge clk);
    check_table("after writes to 6 and 7 and one with tab_write low");

    setting = "trims in the model";
    check_trims_act();

    // SEARCH FROM EVERY GAIN CODE
    for (int pair = 0; pair < PAIRS; pair++) begin
      iin_i = 1e-6 * currents_i_ua[pair];
      iin_q = 1e-6 * currents_q_ua[pair];
      setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, transfer", currents_i_ua[pair], currents_q_ua[pair]);
      write_entry(3'(ENTRY_30DB), entries_30db[pair]);
      measure_transfers();
      check(expected[0] != expected[1], $sformatf("both channels expect code %0d", expected[0]));
      for (int gain = 0; gain < 8; gain++) trim_and_check(gain[2:0], 1'b0, gain == 0 || gain == 7);
    end

    // WRITES, A LOAD AND A TRIM EDGE DURING A SEARCH
    trim_and_check(3'd2, 1'b1, 1'b1);

    // CODE LOADS
    iin_i = 1e-6 * currents_i_ua[0];
    iin_q = 1e-6 * currents_q_ua[0];
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, transfer", currents_i_ua[0], currents_q_ua[0]);
    write_entry(3'(ENTRY_30DB), table_values[ENTRY_30DB]);
    measure_transfers();
    trim_and_check(GAIN_30DB, 1'b0, 1'b0);
    first = found;
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, g %0d, loads", 1e6 * iin_i, 1e6 * iin_q, GAIN_30DB);
    load_codes(1'b1, 1'b0, found[0] + 8'd10);
    load_codes(1'b0, 1'b1, found[1] - 8'd10);
    load_codes(1'b1, 1'b1, 8'h5a);
    load_codes(1'b1, 1'b0, first[0]);
    load_codes(1'b0, 1'b1, first[1]);
    for (int channel = 0; channel < 2; channel++) begin
      check(magnitude(vod_of(channel) - vod30[channel]) <= VOD_AGREEMENT,
            $sformatf("%s vod %.4f mV with the trimmed code loaded back, %.4f mV after the trim", name(channel),
                      1e3 * vod_of(channel), 1e3 * vod30[channel]));
    end
    load_codes(1'b1, 1'b1, 8'ha5);

    // SECOND TRIM
    trim_and_check(3'd0, 1'b0, 1'b0);
    first = found;
    trim_and_check(3'd0, 1'b0, 1'b0);
    check(found == first, $sformatf("second trim gave codes %0d, %0d after %0d, %0d", found[0], found[1], first[0],
                                    first[1]));

    // EN LOW AND BACK
    // The logic must keep its codes and table while the channels are off, and trim again once
    // they are on.
    trim_and_check(GAIN_30DB, 1'b0, 1'b0);
    first = found;
    vod_trimmed[0] = vod_i;
    vod_trimmed[1] = vod_q;
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, g %0d, en low", 1e6 * iin_i, 1e6 * iin_q, GAIN_30DB);
    @(negedge clk) en = 1'b0;
    quiet = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1ns;
      quiet &= code == first && d == first && trim_done && az == 2'b00 && strobe == 2'b00
               && selects == {2{SELECTS_30DB}} && gcode === written[ENTRY_30DB][10:5]
               && pcode === written[ENTRY_30DB][4:0];
    end
    check(quiet, $sformatf("codes %0d, %0d, d %0d, %0d with en low, %0d, %0d before", code[0], code[1], d[0], d[1],
                           first[0], first[1]));
    @(negedge clk) en = 1'b1;
    repeat (SETTLE_CYCLES) @(posedge clk);
    #1ns;
    check(code == first && d == first && trim_done,
          $sformatf("codes %0d, %0d, d %0d, %0d after en returned, %0d, %0d before", code[0], code[1], d[0], d[1],
                    first[0], first[1]));
    for (int channel = 0; channel < 2; channel++) begin
      check(magnitude(vod_of(channel) - vod_trimmed[channel]) <= VOD_AGREEMENT,
            $sformatf("%s vod %.4f mV after en returned, %.4f mV before", name(channel), 1e3 * vod_of(channel),
                      1e3 * vod_trimmed[channel]));
    end
    @(negedge clk);
    table_expected[2] = ~entries_30db[PAIRS - 1];
    table_expected[ENTRY_30DB] = table_values[ENTRY_30DB];
    check_table("after en returned");
    trim_and_check(3'd0, 1'b0, 1'b0);
    check(found == first, $sformatf("trim after en returned gave codes %0d, %0d, %0d, %0d before", found[0],
                                    found[1], first[0], first[1]));

    // RESET DURING A SEARCH
    // Reset lands mid-cycle with trim still high. It must return the table to mid-scale, and no
    // search may follow its release.
    iin_i = 1e-6 * currents_i_ua[1];
    iin_q = 1e-6 * currents_q_ua[1];
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, g 4, reset during a search", 1e6 * iin_i, 1e6 * iin_q);
    g = 3'd4;
    trim = 1'b0;
    repeat (3) @(posedge clk);
    trim = 1'b1;
    repeat (15) @(posedge clk);
    check(!trim_done, "no search under way when reset is asserted");
    #30ns rst_n = 1'b0;
    #1ns;
    note_unknown("after reset during a search");
    check(d == {2{8'h80}} && code == {2{8'h80}} && !trim_done && az == 2'b00 && strobe == 2'b00,
          $sformatf("reset during a search left codes %0d, %0d, d %0d, %0d, trim_done %b", code[0], code[1], d[0],
                    d[1], trim_done));
    check(selects == {2{decode(g)}}, $sformatf("selects %b, %b in reset", selects[0], selects[1]));
    for (int k = 0; k < ENTRIES; k++) table_expected[k] = MID_SCALE;
    check_table("after reset during a search");
    release_reset();
    setting = $sformatf("iin_i %.2f uA, iin_q %.2f uA, transfer", 1e6 * iin_i, 1e6 * iin_q);
    measure_transfers();
    trim_and_check(3'd4, 1'b0, 1'b1);

    if (failures > MESSAGE_LIMIT) $display("%0d more failed checks not listed", failures - MESSAGE_LIMIT);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish(0);
  end

  // The whole run takes about 0.42 ms of simulated time.
  initial begin
    #2ms;
    $fatal(1, "logic_iq_tb: timeout after 2 ms of simulated time");
  end

endmodule
