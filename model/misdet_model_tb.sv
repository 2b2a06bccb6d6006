`timescale 1ns / 1ps

module misdet_model_tb;

  // RAMP
  // At 50 uV/ns the output lag and the comparator delay cancel between the
  // two ramps to within 10 uV. The integrator step places each crossing up to
  // 1 ns late, which moves an edge by 25 uV at most, so halving the rate
  // moves no edge by more than 45 uV. +ramp_uv_per_ns=R sets another rate for
  // that check.
  localparam real TICK_NS = 1.0;

  real ramp_v_per_ns = 50.0e-6;

  real        amplitude = 0.0;
  logic [2:0] mode      = 3'd0;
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

  // Lowest amplitude at which the static output of mode m reaches level
  function automatic real crossing(input int m, input real level);
    real low;
    real high;
    real middle;
    if (dut.static_out(m, 0.0) >= level) return 0.0;
    low = 0.0;
    high = 1.0;
    if (dut.static_out(m, high) <= level)
      $fatal(1, "mode %0d does not reach %.3f V below 1 V of amplitude", m, level);
    while (high - low > 1.0e-9) begin
      middle = 0.5 * (low + high);
      if (dut.static_out(m, middle) > level) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // EDGE CAPTURE
  realtime lo_fell;
  realtime lo_rose;
  realtime hi_rose;
  realtime hi_fell;

  always @(negedge lo) lo_fell = $realtime;
  always @(posedge lo) lo_rose = $realtime;
  always @(posedge hi) hi_rose = $realtime;
  always @(negedge hi) hi_fell = $realtime;

  // SWEEP
  // The amplitude of an edge is read off the ramp at the time the comparator
  // switched. The down ramp is followed by a tail at zero amplitude for the
  // last decisions to land, and its line is extended below zero for them.
  task automatic sweep(input int m, input real top, output real edge_lo, output real edge_hi);
    realtime start;
    realtime peak;
    bit      lo_at_rest;
    real     lo_up;
    real     lo_down;

    mode = m;
    amplitude = 0.0;
    #(settle_ns);
    lo_at_rest = lo;
    if (hi)
      $fatal(1, "mode %0d reads hi at zero amplitude", m);
    lo_fell = -1.0;
    lo_rose = -1.0;
    hi_rose = -1.0;
    hi_fell = -1.0;

    start = $realtime;
    while (amplitude < top) begin
      #(TICK_NS);
      amplitude = ramp_v_per_ns * ($realtime - start);
    end
    peak = $realtime;
    while (amplitude > 0.0) begin
      #(TICK_NS);
      amplitude = top - ramp_v_per_ns * ($realtime - peak);
      if (amplitude < 0.0) amplitude = 0.0;
    end
    #(settle_ns);

    if (hi_rose < 0.0 || hi_rose >= peak || hi_fell < peak)
      $fatal(1, "mode %0d: hi did not rise on the up ramp and fall on the down ramp", m);
    edge_hi = 0.5 * (ramp_v_per_ns * (hi_rose - start) + top - ramp_v_per_ns * (hi_fell - peak));

    if (!lo_at_rest) begin
      if (lo_rose >= 0.0)
        $fatal(1, "mode %0d: lo rose without having been asserted at rest", m);
      edge_lo = 0.0;
    end else begin
      if (lo_fell < 0.0 || lo_fell >= peak || lo_rose < peak)
        $fatal(1, "mode %0d: lo did not fall on the up ramp and rise on the down ramp", m);
      lo_up = ramp_v_per_ns * (lo_fell - start);
      lo_down = top - ramp_v_per_ns * (lo_rose - peak);
      edge_lo = 0.5 * (lo_up + lo_down);
    end
  endtask

  // POINTS
  // Points are given as +point_mode=M +point_amplitude=A1,A2,... (V) and
  // printed as point0_out_v, point1_out_v and so on, in the order given. The
  // whole list is read before the first point runs, so a garbled entry
  // prints no figure at all.
  task automatic points(input int m, input string list);
    string piece;
    string rest;
    real   value;
    real   amplitudes [$];
    int    first;
    first = 0;
    for (int index = 0; index <= list.len(); index++)
      if (index == list.len() || list.substr(index, index) == ",") begin
        piece = list.substr(first, index - 1);
        if ($sscanf(piece, "%f%s", value, rest) != 1)
          $fatal(1, "+point_amplitude: cannot read '%s' as an amplitude in V", piece);
        amplitudes.push_back(value);
        first = index + 1;
      end

    mode = m;
    foreach (amplitudes[index]) begin
      amplitude = amplitudes[index];
      #(settle_ns);
      $display("point%0d_out_v = %.9f", index, out);
    end
  endtask

  // CURVES
  // +curves=FILE writes the static output of every mode against the amplitude,
  // 0 to CURVE_TOP_MV in 1 mV steps, for the datasheet's transfer plots.
  localparam int CURVE_TOP_MV = 320;

  task automatic curves(input string path);
    int handle;
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "+curves: cannot write %s", path);
    $fdisplay(handle, "# static output of misdet_model, written by model/misdet_model_tb.sv +curves from %s",
              dut.params_path);
    $fwrite(handle, "amplitude_mv");
    for (int m = 0; m < 8; m++) $fwrite(handle, " mode%0d_v", m);
    $fwrite(handle, "\n");
    for (int step = 0; step <= CURVE_TOP_MV; step++) begin
      $fwrite(handle, "%0d", step);
      for (int m = 0; m < 8; m++) $fwrite(handle, " %.6f", dut.static_out(m, 1.0e-3 * step));
      $fwrite(handle, "\n");
    end
    $fclose(handle);
  endtask

  // MAIN
  initial begin
    real   top;
    real   edge_lo [8];
    real   edge_hi [8];
    int    point_mode;
    string point_list;
    real   ramp_uv_per_ns;
    string curves_path;

    dut.load_parameters();
    if ($value$plusargs("ramp_uv_per_ns=%f", ramp_uv_per_ns)) begin
      if (!(ramp_uv_per_ns > 0.0))
        $fatal(1, "+ramp_uv_per_ns=%f is not a rate", ramp_uv_per_ns);
      ramp_v_per_ns = 1.0e-6 * ramp_uv_per_ns;
    end
    settle_ns = 20.0 * (dut.tau_bias + dut.tau_out) + dut.delay_lo + dut.delay_hi;

    curves_path = "";
    if ($value$plusargs("curves=%s", curves_path))
      curves(curves_path);

    if ($test$plusargs("sweep")) begin
      top = 0.0;
      for (int m = 0; m < 8; m++)
        if (crossing(m, dut.trip_hi) > top) top = crossing(m, dut.trip_hi);
      top = top + ramp_v_per_ns * (10.0 * dut.tau_out + dut.delay_hi) + 0.005;

      for (int m = 0; m < 8; m++)
        sweep(m, top, edge_lo[m], edge_hi[m]);
      for (int m = 0; m < 8; m++)
        $display("edge_lo_m%0d_mv = %.4f", m, 1.0e3 * edge_lo[m]);
      for (int m = 0; m < 8; m++)
        $display("edge_hi_m%0d_mv = %.4f", m, 1.0e3 * edge_hi[m]);
    end else if ($value$plusargs("point_mode=%d", point_mode)) begin
      if (point_mode < 0 || point_mode > 7)
        $fatal(1, "+point_mode=%0d is not a mode", point_mode);
      if (!$value$plusargs("point_amplitude=%s", point_list))
        $fatal(1, "+point_mode needs +point_amplitude=A1,A2,...");
      points(point_mode, point_list);
    end else if (curves_path.len() == 0) begin
      $fatal(1, "run with +sweep, +curves=FILE or +point_mode=M +point_amplitude=A1,A2,...");
    end

    $finish;
  end

endmodule
