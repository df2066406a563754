// Offset trim search, gain select decode and code readout for the IF chain.
module control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic [2:0] g,
    input  logic       q,
    input  logic [7:0] code_in,
    input  logic       code_load,
    output logic [7:0] d,
    output logic       sel1_x2,
    output logic       sel1_x4,
    output logic       sel2_x2,
    output logic       sel2_x4,
    output logic       sel2_x8,
    output logic       az,
    output logic       strobe,
    output logic       trim_done,
    output logic [7:0] code
);

  localparam logic [5:0] LAST_STEP = 6'd33;  // start, 8 x 4 decision cycles, finish

  logic       trim_meta, trim_sync, trim_last;
  logic       start;
  logic       busy;
  logic [5:0] step;
  logic [5:0] step_next;
  logic [7:0] trial;  // one-hot bit under test

  // TRIM SYNCHRONISER AND EDGE DETECT
  // Reset high, so a trim held high through reset starts no search when reset is released.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_meta <= 1'b1;
      trim_sync <= 1'b1;
      trim_last <= 1'b1;
    end else begin
      trim_meta <= trim;
      trim_sync <= trim_meta;
      trim_last <= trim_sync;
    end
  end

  assign start = trim_sync & ~trim_last & ~busy;

  // SEQUENCER
  assign step_next = busy ? step + 6'd1 : 6'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      step      <= 6'd0;
      trim_done <= 1'b0;
    end else if (start) begin
      busy      <= 1'b1;
      step      <= 6'd0;
      trim_done <= 1'b0;
    end else if (busy && step == LAST_STEP) begin
      busy      <= 1'b0;
      step      <= 6'd0;
      trim_done <= 1'b1;
    end else begin
      step <= step_next;
    end
  end

  // QUANTIZER PHASES
  // Both are registered from the next step so the analog switches never see a decode glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      az     <= 1'b0;
      strobe <= 1'b0;
    end else if (busy && step != LAST_STEP) begin
      az     <= step_next[1:0] == 2'd2;
      strobe <= step_next[1:0] == 2'd0;
    end else begin
      az     <= 1'b0;
      strobe <= 1'b0;
    end
  end

  // SUCCESSIVE APPROXIMATION
  // The decision is taken on the edge that ends the strobe cycle. A high q means the output is
  // already positive, so the trial bit is dropped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial <= 8'd0;
      d     <= 8'h80;
      code  <= 8'h80;
    end else if (start) begin
      trial <= 8'h80;
      d     <= 8'h80;
    end else if (busy) begin
      if (strobe) begin
        d     <= (q ? d & ~trial : d) | (trial >> 1);
        trial <= trial >> 1;
      end
      if (step == LAST_STEP) code <= d;
    end else if (code_load) begin
      d    <= code_in;
      code <= code_in;
    end
  end

  // GAIN SELECTS
  // Held at 30 dB for the whole search so that one code is worth the same at the quantizer.
  assign sel1_x2 = ~busy & (g == 3'd1);
  assign sel1_x4 = busy | (g >= 3'd2);
  assign sel2_x2 = ~busy & (g == 3'd3);
  assign sel2_x4 = ~busy & (g == 3'd4);
  assign sel2_x8 = busy | (g >= 3'd5);

endmodule
