// The I/Q pair's model with its trim control, as the IP's pins see it.
`timescale 1ns / 1ps

module varbic_pair_chip (
    input  real         iin_i,  // differential Norton currents (A)
    input  real         iin_q,
    input  logic        en,
    input  logic [2:0]  g,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim,
    input  logic [7:0]  code_in,
    input  logic        load_i,
    input  logic        load_q,
    input  logic [2:0]  tab_addr,
    input  logic [10:0] tab_data,
    input  logic        tab_write,
    output real         vod_i,  // V
    output real         vod_q,
    output logic        trim_done,
    output logic [7:0]  code_i,
    output logic [7:0]  code_q
);

  logic [7:0] d_i, d_q;
  logic       sel1_x2, sel1_x4, sel2_x2, sel2_x4, sel2_x8;
  logic       az, strobe, q_i, q_q;
  logic [5:0] gcode;
  logic [4:0] pcode;

  control_iq u_control (.*);

  // CHANNELS
  // Q's trims take the table's codes and I's their complement.
  varbic_model #(
      .TRIMS     (1'b1),
      .PARAMETERS("parameters_i")
  ) u_model_i (
      .iin    (iin_i),
      .en     (en),
      .d      (d_i),
      .gtrim  (~gcode),
      .ptrim  (~pcode),
      .sel1_x2(sel1_x2),
      .sel1_x4(sel1_x4),
      .sel2_x2(sel2_x2),
      .sel2_x4(sel2_x4),
      .sel2_x8(sel2_x8),
      .az     (az),
      .strobe (strobe),
      .vod    (vod_i),
      .q      (q_i)
  );

  varbic_model #(
      .TRIMS     (1'b1),
      .PARAMETERS("parameters_q")
  ) u_model_q (
      .iin    (iin_q),
      .en     (en),
      .d      (d_q),
      .gtrim  (gcode),
      .ptrim  (pcode),
      .sel1_x2(sel1_x2),
      .sel1_x4(sel1_x4),
      .sel2_x2(sel2_x2),
      .sel2_x4(sel2_x4),
      .sel2_x8(sel2_x8),
      .az     (az),
      .strobe (strobe),
      .vod    (vod_q),
      .q      (q_q)
  );

endmodule
