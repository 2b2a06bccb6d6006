// Vector wrapper of misdet_ctrl for d_cosim under ngspice.
`timescale 1ns / 1ps

// The first node of a d_cosim vector is the most significant bit, so the
// ports read in the order of the element lines.
module misdet_ctrl_cosim (
  input  logic [6:0] ctrl_in,   // clk sleep lo hi mode_kept[2:0]
  output logic [6:0] ctrl_out   // mode[2:0] ready valid over under
);

  logic [2:0] mode;
  logic       ready;
  logic       valid;
  logic       over;
  logic       under;

  misdet_ctrl ctrl (
    .clk       (ctrl_in[6]),
    .sleep     (ctrl_in[5]),
    .lo        (ctrl_in[4]),
    .hi        (ctrl_in[3]),
    .mode_kept (ctrl_in[2:0]),
    .mode      (mode),
    .ready     (ready),
    .valid     (valid),
    .over      (over),
    .under     (under)
  );

  assign ctrl_out = {mode, ready, valid, over, under};

endmodule
