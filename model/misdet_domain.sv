// Controller inside a logic model of logic_if's power domain, for the testbenches around the model.
`timescale 1ns / 1ps

// The keeper, the clock stop, the isolation and sleep follow the circuit of
// logic_if with no gate delays. Late off waits for off to have stayed high
// for a fixed time, and sleep falls a fixed time after late off, where the
// circuit waits for vdd_ctrl. mode is the mode that the taps see.
module misdet_domain #(
  parameter time OFF_DELAY   = 10ns,    // the circuit: sleep 11 to 26 ns after pd
  parameter time SLEEP_DELAY = 100ns    // the circuit: 63 ns at tt, 94 ns at ss_cold
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       lo,
  input  logic       hi,
  output logic [2:0] mode,
  output logic [6:0] therm,
  output logic       valid,
  output logic       over,
  output logic       under
);

  logic       off;
  logic       enable;
  logic       off_late;
  logic       run;
  logic       stopped;
  logic       clk_ctrl;
  logic       sleep;
  logic       live;
  logic [2:0] mode_ctrl;
  logic [2:0] mode_kept;
  logic       ready;
  realtime    off_late_fell;

  assign off      = pd || !rst_n;
  assign enable   = !clk && ready && !off;
  logic off_delayed;

  // an inertial delay, so pulses of off shorter than it leave no trace
  assign #(OFF_DELAY) off_delayed = off;

  assign off_late = off && off_delayed && !enable;

  // KEEPER
  always_latch
    if (!rst_n)      mode_kept <= 3'd0;
    else if (enable) mode_kept <= mode_ctrl;

  // CLOCK STOP
  // run changes only while clk is low, and the latch shuts once run is low in
  // power-down.
  assign stopped = !run && off_late;

  always_latch
    if (!clk && !stopped) run <= !off_late;

  assign clk_ctrl = clk && !enable && run;

  // SLEEP
  always @(posedge off_late) sleep = 1'b1;

  always @(negedge off_late) begin
    off_late_fell = $realtime;
    #SLEEP_DELAY;
    if (!off_late && $realtime - off_late_fell >= SLEEP_DELAY) sleep = 1'b0;
  end

  // TAP SOURCE
  assign live = ready && !off_late;
  assign mode = live ? mode_ctrl : mode_kept;

  always_comb
    for (int k = 0; k < 7; k++)
      therm[k] = k < mode;

  misdet_ctrl ctrl (
    .clk       (clk_ctrl),
    .sleep     (sleep),
    .lo        (lo),
    .hi        (hi),
    .mode_kept (mode_kept),
    .mode      (mode_ctrl),
    .ready     (ready),
    .valid     (valid),
    .over      (over),
    .under     (under)
  );

endmodule
