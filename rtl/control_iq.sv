// Offset trim of the I/Q pair with its gain and phase trim table.
module control_iq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim,
    input  logic [2:0]  g,
    input  logic        q_i,
    input  logic        q_q,
    input  logic [7:0]  code_in,
    input  logic        load_i,
    input  logic        load_q,
    input  logic [2:0]  tab_addr,
    input  logic [10:0] tab_data,   // gain code [10:5], phase code [4:0]
    input  logic        tab_write,
    output logic [7:0]  d_i,
    output logic [7:0]  d_q,
    output logic        sel1_x2,
    output logic        sel1_x4,
    output logic        sel2_x2,
    output logic        sel2_x4,
    output logic        sel2_x8,
    output logic        az,
    output logic        strobe,
    output logic        trim_done,
    output logic [7:0]  code_i,
    output logic [7:0]  code_q,
    output logic [5:0]  gcode,
    output logic [4:0]  pcode
);

  localparam int unsigned ENTRIES = 6;
  localparam logic [10:0] MID_SCALE = {6'd32, 5'd16};

  logic        done_i, done_q;
  logic [6:0]  unused_q_outputs;  // selects and phases of Q, the same as I's
  logic [10:0] entry[ENTRIES];
  logic [2:0]  in_use;

  // CHANNELS
  control u_control_i (
      .clk      (clk),
      .rst_n    (rst_n),
      .trim     (trim),
      .g        (g),
      .q        (q_i),
      .code_in  (code_in),
      .code_load(load_i),
      .d        (d_i),
      .sel1_x2  (sel1_x2),
      .sel1_x4  (sel1_x4),
      .sel2_x2  (sel2_x2),
      .sel2_x4  (sel2_x4),
      .sel2_x8  (sel2_x8),
      .az       (az),
      .strobe   (strobe),
      .trim_done(done_i),
      .code     (code_i)
  );

  control u_control_q (
      .clk      (clk),
      .rst_n    (rst_n),
      .trim     (trim),
      .g        (g),
      .q        (q_q),
      .code_in  (code_in),
      .code_load(load_q),
      .d        (d_q),
      .sel1_x2  (unused_q_outputs[6]),
      .sel1_x4  (unused_q_outputs[5]),
      .sel2_x2  (unused_q_outputs[4]),
      .sel2_x4  (unused_q_outputs[3]),
      .sel2_x8  (unused_q_outputs[2]),
      .az       (unused_q_outputs[1]),
      .strobe   (unused_q_outputs[0]),
      .trim_done(done_q),
      .code     (code_q)
  );

  assign trim_done = done_i & done_q;

  // TRIM TABLE
  // Writes are taken at any time and move gcode and pcode at once when they hit the entry in
  // use. The table is meant to be loaded before the trim.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < ENTRIES; k++) entry[k] <= MID_SCALE;
    end else if (tab_write && tab_addr < 3'(ENTRIES)) begin
      entry[tab_addr] <= tab_data;
    end
  end

  // ENTRY IN USE
  // Taken from the selects rather than g, so the 30 dB entry also holds during a search.
  always_comb begin
    if (sel2_x8) in_use = 3'd5;
    else if (sel2_x4) in_use = 3'd4;
    else if (sel2_x2) in_use = 3'd3;
    else if (sel1_x4) in_use = 3'd2;
    else if (sel1_x2) in_use = 3'd1;
    else in_use = 3'd0;
  end

  assign gcode = entry[in_use][10:5];
  assign pcode = entry[in_use][4:0];

endmodule
