// Wrapper of the I/Q trim control for ngspice's d_cosim.
`timescale 1ns / 1ps

// The 33 inputs and 51 outputs are split over two ports each, because ngspice's Icarus shim
// keeps one 32-bit word per port and hangs or drops bits on a wider one. d_cosim joins the
// ports in the order they are declared, so the instance still has one input and one output
// vector.
module control_iq_cosim (
    input  logic [17:0] in_control,
    input  logic [14:0] in_table,
    output logic [23:0] out_drive,
    output logic [26:0] out_readout
);

  // The first element of a d_cosim vector lands on the most significant bit of the first
  // port, so the fields below read in the same order as the instance's node lists.
  control_iq u_control_iq (
      .clk      (in_control[17]),
      .rst_n    (in_control[16]),
      .trim     (in_control[15]),
      .g        (in_control[14:12]),
      .q_i      (in_control[11]),
      .q_q      (in_control[10]),
      .load_i   (in_control[9]),
      .load_q   (in_control[8]),
      .code_in  (in_control[7:0]),
      .tab_write(in_table[14]),
      .tab_addr (in_table[13:11]),
      .tab_data (in_table[10:0]),
      .d_i      (out_drive[23:16]),
      .d_q      (out_drive[15:8]),
      .sel1_x2  (out_drive[7]),
      .sel1_x4  (out_drive[6]),
      .sel2_x2  (out_drive[5]),
      .sel2_x4  (out_drive[4]),
      .sel2_x8  (out_drive[3]),
      .az       (out_drive[2]),
      .strobe   (out_drive[1]),
      .trim_done(out_drive[0]),
      .code_i   (out_readout[26:19]),
      .code_q   (out_readout[18:11]),
      .gcode    (out_readout[10:5]),
      .pcode    (out_readout[4:0])
  );

endmodule
