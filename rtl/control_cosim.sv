// Single-vector wrapper of the trim control for ngspice's d_cosim.
`timescale 1ns / 1ps

module control_cosim (
    input  logic [15:0] in,
    output logic [23:0] out
);

  // The first element of a d_cosim vector lands on the most significant bit, so the fields
  // below read in the same order as the instance's node lists.
  control u_control (
      .clk      (in[15]),
      .rst_n    (in[14]),
      .trim     (in[13]),
      .g        (in[12:10]),
      .q        (in[9]),
      .code_load(in[8]),
      .code_in  (in[7:0]),
      .d        (out[23:16]),
      .sel1_x2  (out[15]),
      .sel1_x4  (out[14]),
      .sel2_x2  (out[13]),
      .sel2_x4  (out[12]),
      .sel2_x8  (out[11]),
      .az       (out[10]),
      .strobe   (out[9]),
      .trim_done(out[8]),
      .code     (out[7:0])
  );

endmodule
