// Vector wrapper of misdet_ctrl for d_cosim under ngspice.
`timescale 1ns / 1ps

// The first node of a d_cosim vector is the most significant bit, so the
// ports read in the order of the element lines.
module misdet_ctrl_cosim (
  input  logic [4:0]  ctrl_in,   // clk rst_n pd lo hi
  output logic [12:0] ctrl_out   // mode[2:0] therm[6:0] valid over under
);

  logic [2:0] mode;
  logic [6:0] therm;
  logic       valid;
  logic       over;
  logic       under;

  misdet_ctrl ctrl (
    .clk   (ctrl_in[4]),
    .rst_n (ctrl_in[3]),
    .pd    (ctrl_in[2]),
    .lo    (ctrl_in[1]),
    .hi    (ctrl_in[0]),
    .mode  (mode),
    .therm (therm),
    .valid (valid),
    .over  (over),
    .under (under)
  );

  assign ctrl_out = {mode, therm, valid, over, under};

endmodule
