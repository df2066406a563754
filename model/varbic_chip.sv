// The chain model with its trim control, as the IP's pins see it.
`timescale 1ns / 1ps

module varbic_chip (
    input  real        iin,  // differential Norton current (A)
    input  logic       en,
    input  logic [2:0] g,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic [7:0] code_in,
    input  logic       code_load,
    output real        vod,  // V
    output logic       trim_done,
    output logic [7:0] code
);

  logic [7:0] d;
  logic       sel1_x2, sel1_x4, sel2_x2, sel2_x4, sel2_x8;
  logic       az, strobe, q;
  logic [5:0] gtrim = '0;  // the single channel has no trims
  logic [4:0] ptrim = '0;

  control u_control (.*);

  varbic_model u_model (.*);

endmodule
