`timescale 1ns / 1ps

module model_test_dynamics_tb;

  real        amplitude = 0.0;
  logic [2:0] mode      = 3'd3;
  logic       pd        = 1'b0;
  real        out;
  logic       lo;
  logic       hi;

  misdet_model dut (
    .amplitude (amplitude),
    .mode      (mode),
    .pd        (pd),
    .out       (out),
    .lo        (lo),
    .hi        (hi)
  );

  real settle_ns;
  int  changes;

  always @(out) changes++;

  // Amplitude at which the static output of mode m reads level
  function automatic real crossing(input int m, input real level);
    real low;
    real high;
    real middle;
    low = 0.0;
    high = 1.0;
    while (high - low > 1.0e-9) begin
      middle = 0.5 * (low + high);
      if (dut.static_out(m, middle) > level) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // First step at which out reaches level, and the time interpolated between steps
  task automatic rising(input real level, output realtime step_time, output realtime when);
    real     previous_out;
    realtime previous_time;
    forever begin
      previous_out = out;
      previous_time = $realtime;
      @(out);
      if (out >= level) begin
        step_time = $realtime;
        when = previous_time
             + ($realtime - previous_time) * (level - previous_out) / (out - previous_out);
        return;
      end
    end
  endtask

  initial begin
    real     low_v;
    real     high_v;
    real     top_v;
    real     move_v;
    realtime start;
    realtime crossed;
    realtime unused;
    realtime reached;
    realtime fell;
    realtime rose;

    dut.load_parameters();
    settle_ns = 20.0 * (dut.tau_bias + dut.tau_out) + dut.delay_lo + dut.delay_hi;
    low_v = 0.75 * dut.trip_lo;
    high_v = 0.5 * (dut.trip_lo + dut.trip_hi);
    top_v = dut.trip_hi + 0.05;

    // Output step and lo delay
    amplitude = crossing(3, low_v);
    #(settle_ns);
    amplitude = crossing(3, high_v);
    start = $realtime;
    fork
      rising(low_v + (1.0 - $exp(-1.0)) * (high_v - low_v), unused, reached);
      rising(dut.trip_lo, crossed, unused);
      @(negedge lo) fell = $realtime;
    join
    $display("tau_63_ns = %.4f", reached - start);
    $display("lo_delay_ns = %.4f", fell - crossed);

    // hi delay
    #(settle_ns);
    amplitude = crossing(3, top_v);
    fork
      rising(dut.trip_hi, crossed, unused);
      @(posedge hi) rose = $realtime;
    join
    $display("hi_delay_ns = %.4f", rose - crossed);

    // Mode move
    move_v = crossing(7, high_v);
    mode = 3'd0;
    amplitude = move_v;
    #(settle_ns);
    $display("move_starts_above = %0d", dut.static_out(0, move_v) > dut.trip_hi + 0.1);
    $display("move_hi_before = %0d", hi);
    mode = 3'd7;
    #120;
    $display("move_hi_after_120_ns = %0d", hi);
    #(settle_ns);
    $display("move_hi_settled = %0d", hi);

    // Idle and wake on inputs
    changes = 0;
    #100000;
    $display("idle_changes = %0d", changes);
    amplitude = 0.9 * move_v;
    #10;
    $display("amplitude_changes = %0d", changes);
    changes = 0;
    #(settle_ns);
    changes = 0;
    mode = 3'd6;
    #10;
    $display("mode_changes = %0d", changes);

    // Power-down from hi
    mode = 3'd0;
    amplitude = move_v;
    #(settle_ns);
    $display("pd_hi_before = %0d", hi);
    pd = 1'b1;
    #0.001;
    $display("pd_out_v = %.9f", out);
    $display("pd_hi = %0d", hi);
    $display("pd_lo = %0d", lo);

    // Wake
    mode = 3'd7;
    amplitude = 0.0;
    #1000;
    pd = 1'b0;
    start = $realtime;
    @(out);
    $display("wake_out_ns = %.4f", $realtime - start);

    // Power-down from lo
    #(settle_ns);
    $display("pd_lo_before = %0d", lo);
    pd = 1'b1;
    #0.001;
    $display("pd_lo_at_once = %0d", lo);
    $display("pd_out_at_once_v = %.9f", out);

    $finish;
  end

endmodule
