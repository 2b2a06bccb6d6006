`timescale 1ns / 1ps

module misdet_ctrl_tb;

  localparam time HALF_PERIOD   = 125ns;   // 4 MHz decision clock
  localparam int  AMPLITUDE_MV  = 150;
  localparam int  FRESH_LIMIT   = 7;       // from a held mode: a miss, then three moves that each may wait once
  localparam int  MOVED_LIMIT   = 11;      // a move during a search costs four more at most
  localparam int  WAKE_EDGES    = 6;       // five blanked from the release, synchroniser included, one decision
  localparam int  MESSAGE_LIMIT = 40;
  localparam int  ABOVE         = 8;       // set index for an amplitude above every window
  localparam int  BELOW         = -1;      // set index for an amplitude below every window

  logic       clk   = 1'b1;
  logic       rst_n;
  logic       pd    = 1'b0;
  logic       lo;
  logic       hi;
  logic [2:0] mode;
  logic [6:0] therm;
  logic       valid;
  logic       over;
  logic       under;

  misdet_ctrl dut (.*);

  // DETECTOR STAND-IN
  // Each mode has a window of amplitude in mV. The comparators are forced low
  // in power-down, and the wake flags stand for outputs still settling.
  int   window_low [8];
  int   window_high [8];
  int   amplitude_mv = AMPLITUDE_MV;
  int   table_serial = 0;
  logic wake_lo      = 1'b0;
  logic wake_hi      = 1'b0;

  // With lag set, the first sample after a move reads the mode next to the
  // new one on the side of the old, as an output still settling would.
  bit         lag       = 1'b0;
  logic [2:0] read_mode = 3'd0;
  logic [2:0] last_mode = 3'd0;

  always @(mode) begin
    if (lag && mode > last_mode)
      read_mode = mode - 3'd1;
    else if (lag && mode < last_mode)
      read_mode = mode + 3'd1;
    else
      read_mode = mode;
    last_mode = mode;
  end

  always @(negedge clk) #1ns read_mode = mode;

  always @(read_mode or amplitude_mv or table_serial or pd or wake_lo or wake_hi)
    if (pd) begin
      lo = 1'b0;
      hi = 1'b0;
    end else if (wake_lo || wake_hi) begin
      lo = wake_lo;
      hi = wake_hi;
    end else begin
      lo = amplitude_mv < window_low[read_mode];
      hi = amplitude_mv > window_high[read_mode];
    end

  // Windows 10 mV apart, wide enough that exactly modes first..last hold
  // AMPLITUDE_MV. ABOVE and BELOW put it outside every window.
  task automatic load_set(input int first, input int last);
    for (int m = 0; m < 8; m++) begin
      window_low[m]  = AMPLITUDE_MV - 5 - 10 * (last - m);
      window_high[m] = window_low[m] + 10 * (last - first + 1);
    end
    amplitude_mv = AMPLITUDE_MV;
    table_serial++;
  endtask

  // Windows of 50 mV, 30 mV apart, from 25 to 285 mV
  task automatic load_nominal(input int amplitude);
    for (int m = 0; m < 8; m++) begin
      window_low[m]  = 25 + 30 * m;
      window_high[m] = window_low[m] + 50;
    end
    amplitude_mv = amplitude;
    table_serial++;
  endtask

  function automatic bit holds(input int m);
    return amplitude_mv >= window_low[m] && amplitude_mv <= window_high[m];
  endfunction

  // SCOREBOARD
  int failures       = 0;
  int checks         = 0;
  int reset_unknowns = 0;
  int messages       = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (messages < MESSAGE_LIMIT)
        $display("FAIL at %t: %s (mode %0d therm %b valid %b over %b under %b)",
                 $realtime, what, mode, therm, valid, over, under);
      messages++;
    end
  endtask

  // CLOCK
  // Every clock edge comes from here, so the gate monitor knows its times.
  time last_rise = 0;
  time last_fall = 0;

  task automatic drive_clock(input logic level);
    if (level && !clk) last_rise = $time;
    if (!level && clk) last_fall = $time;
    clk = level;
  endtask

  // One decision: comparators sampled on the falling edge, acted on at the
  // rising edge. It returns in the high phase, where the stimulus may change.
  task automatic decision();
    drive_clock(1'b0);
    #HALF_PERIOD;
    drive_clock(1'b1);
    #HALF_PERIOD;
    check_outputs();
  endtask

  // Icarus reads $isunknown of a concatenation wrongly, so the outputs are
  // gathered in one vector first.
  task automatic check_outputs();
    logic [12:0] outputs;
    bit          consistent;
    outputs    = {mode, therm, valid, over, under};
    consistent = !$isunknown(outputs);
    for (int k = 0; k < 7; k++)
      consistent &= therm[k] == (k < mode);
    consistent &= (valid + over + under) <= 1;
    consistent &= !over  || mode == 3'd7;
    consistent &= !under || mode == 3'd0;
    check(consistent, "outputs known, thermometer code matches, one flag at most");
  endtask

  // CLOCK GATE MONITOR
  // A gated edge must coincide with an edge of the free clock, and the gate
  // must stay shut while pd is high.
  int gate_faults = 0;
  int gate_rises  = 0;
  bit gate_watch  = 1'b0;

  always @(posedge dut.gated_clk)
    if (gate_watch) begin
      gate_rises++;
      if ($time != last_rise || !clk || pd) gate_faults++;
    end

  always @(negedge dut.gated_clk)
    if (gate_watch && ($time != last_fall || clk)) gate_faults++;

  // SEARCH HELPERS
  // Runs decisions until the controller reports valid, over or under, and
  // returns how many it took, or 0 if none came within the limit.
  task automatic settle(input int limit, output int count);
    bit done;
    count = 0;
    done  = 1'b0;
    for (int k = 1; k <= limit && !done; k++) begin
      decision();
      if (valid || over || under) begin
        count = k;
        done  = 1'b1;
      end
    end
  endtask

  // Checks the result of a settle against the set that holds the amplitude
  task automatic check_result(input int first, input int last, input int count,
                              input int limit, input string what);
    bit ok;
    ok = count >= 1 && count <= limit;
    if (first == ABOVE)
      ok &= over && mode == 3'd7;
    else if (last == BELOW)
      ok &= under && mode == 3'd0;
    else
      ok &= valid && mode >= first && mode <= last;
    check(ok, $sformatf("%s: set %0d..%0d in %0d decisions, limit %0d",
                        what, first, last, count, limit));
  endtask

  // The mode and flags must stay put while the amplitude is constant
  task automatic check_hold(input int cycles, input string what);
    logic [2:0] held_mode;
    logic [2:0] held_flags;
    bit         steady;
    held_mode  = mode;
    held_flags = {valid, over, under};
    steady     = 1'b1;
    for (int k = 0; k < cycles; k++) begin
      decision();
      steady &= mode == held_mode && {valid, over, under} == held_flags;
    end
    check(steady, $sformatf("%s: result holds for %0d decisions", what, cycles));
  endtask

  // Brings the controller to a held mode
  task automatic start_at(input int start_mode);
    int count;
    load_set(start_mode, start_mode);
    settle(MOVED_LIMIT, count);
    check(count != 0 && valid && mode == start_mode,
          $sformatf("start at mode %0d", start_mode));
  endtask

  // Runs the decisions after a wake with the comparators forced to disagree
  // with the stand-in until the first unblanked sample. A pd still high is
  // released release_phase after the first falling edge. edges_done counts
  // edges already past since the release. Returns the count of free clock
  // edges after the release at which the mode or the flags first changed,
  // or 0.
  task automatic wake_edge(input time release_phase, input int edges_done, input int limit,
                           output int edge_count);
    logic [2:0] held_mode;
    int         rises_at_release;
    int         late;
    int         edge_index;
    bit         seen;
    held_mode        = mode;
    rises_at_release = gate_rises;
    late             = pd && release_phase > HALF_PERIOD;
    edge_count       = 0;
    seen             = 1'b0;
    for (int k = 1; k <= limit + late - edges_done && !seen; k++) begin
      edge_index = k - late + edges_done;
      wake_lo    = edge_index < WAKE_EDGES && edge_index[0];
      wake_hi    = edge_index < WAKE_EDGES && !edge_index[0];
      if (k == 1 && pd) begin
        drive_clock(1'b0);
        if (!late) begin
          #release_phase;
          pd = 1'b0;
          #(HALF_PERIOD - release_phase);
          drive_clock(1'b1);
          #HALF_PERIOD;
        end else begin
          #HALF_PERIOD;
          drive_clock(1'b1);
          #(release_phase - HALF_PERIOD);
          pd = 1'b0;
          #(2 * HALF_PERIOD - release_phase);
        end
        check_outputs();
      end else begin
        decision();
      end
      if (edge_index == 2)
        check(gate_rises == rises_at_release, "gate shut until the release is synchronised");
      if (edge_index == 3)
        check(gate_rises == rises_at_release + 1, "gate opens on the third edge");
      if (mode != held_mode || valid || over || under) begin
        edge_count = edge_index;
        seen       = 1'b1;
      end
    end
    wake_lo = 1'b0;
    wake_hi = 1'b0;
  endtask

  // POWER-DOWN CYCLE
  // style 0 keeps the clock running, 1 stops it low, 2 stops it high.
  // With move set, the amplitude leaves the held mode during pd.
  task automatic power_cycle(input int held, input int style, input bit move,
                             input time release_phase);
    int edge_count;
    start_at(held);
    #(HALF_PERIOD / 2);
    pd = 1'b1;
    #1ns;
    check(!valid && !over && !under && mode == held, "flags drop at once with pd, mode stays");
    if (move) load_set((held + 4) % 8, (held + 4) % 8);

    case (style)
      0: repeat (6) decision();
      1: begin drive_clock(1'b0); #5us; end
      default: #5us;
    endcase
    check(mode == held && !valid && !over && !under, "mode held and flags low during pd");

    if (style != 0) begin
      pd = 1'b0;
      #2us;
    end
    wake_edge(release_phase, 0, WAKE_EDGES + 2, edge_count);
    check(edge_count == WAKE_EDGES,
          $sformatf("first decision on edge %0d after release (style %0d, phase %0t)",
                    edge_count, style, release_phase));
    if (move)
      check(mode != held && !valid, "amplitude moved in pd, first decision moves the mode");
    else
      check(mode == held && valid, "amplitude kept in pd, first decision is valid at the held mode");
  endtask

  // SEQUENCE
  initial begin
    int count;
    int held_mode;
    int seed;
    bit skip;
    logic [4:0] unknown_ports;

    // RESET
    // rst_n starts unknown and falls at 1 ns, so the reset is an edge.
    $timeformat(-9, 1, " ns", 12);
    load_nominal(40);
    unknown_ports = '0;
    #1ns;
    rst_n = 1'b0;
    #10ns;
    for (int k = 0; k < 16; k++) begin
      if (k == 4) begin
        #(HALF_PERIOD / 3);
        rst_n = 1'b1;
      end
      unknown_ports |= {$isunknown(mode), $isunknown(therm), $isunknown(valid),
                        $isunknown(over), $isunknown(under)};
      checks++;
      decision();
    end
    for (int p = 0; p < 5; p++) reset_unknowns += unknown_ports[p];
    check(mode == 3'd0 && valid, "after reset, mode 0 and valid");
    gate_watch = 1'b1;

    // every start mode against every contiguous set, ends included, with
    // outputs that settle at once and with outputs that lag by a mode
    for (int pass = 0; pass < 2; pass++) begin
      lag = pass;
      for (int start = 0; start < 8; start++)
        for (int first = BELOW; first <= ABOVE; first++)
          for (int last = first; last <= ABOVE; last++) begin
            if ((first == BELOW || first == ABOVE || last == BELOW || last == ABOVE) && first != last)
              continue;
            start_at(start);
            load_set(first, last);
            settle(FRESH_LIMIT, count);
            check_result(first, last, count, FRESH_LIMIT,
                         $sformatf("from mode %0d, lag %0d", start, lag));
            check_hold(3, "set");
          end

      // a move during a search
      for (int start = 0; start < 8; start++)
        for (int target = BELOW; target <= ABOVE; target++)
          for (int steps = 1; steps <= 3; steps++)
            for (int moved = BELOW; moved <= ABOVE; moved++) begin
              start_at(start);
              load_set(target, target);
              skip = 1'b0;
              for (int k = 0; k < steps; k++) begin
                decision();
                skip |= valid || over || under;
              end
              if (skip) continue;
              load_set(moved, moved);
              settle(MOVED_LIMIT, count);
              check_result(moved, moved, count, MOVED_LIMIT,
                           $sformatf("from mode %0d toward %0d, moved after %0d, lag %0d",
                                     start, target, steps, lag));
            end

      // nominal windows, every pair of amplitudes from 10 to 300 mV
      for (int from_mv = 10; from_mv <= 300; from_mv += 10)
        for (int to_mv = 10; to_mv <= 300; to_mv += 10) begin
          load_nominal(from_mv);
          settle(MOVED_LIMIT, count);
          load_nominal(to_mv);
          settle(FRESH_LIMIT, count);
          if (to_mv < window_low[0])
            check_result(BELOW, BELOW, count, FRESH_LIMIT, $sformatf("%0d to %0d mV", from_mv, to_mv));
          else if (to_mv > window_high[7])
            check_result(ABOVE, ABOVE, count, FRESH_LIMIT, $sformatf("%0d to %0d mV", from_mv, to_mv));
          else
            check(count >= 1 && count <= FRESH_LIMIT && valid && holds(mode),
                  $sformatf("%0d to %0d mV in %0d decisions, lag %0d", from_mv, to_mv, count, lag));
        end
    end

    // the rest runs with lagging outputs
    lag = 1'b1;

    // power-down, every held mode, clock running, stopped low or high
    for (int held = 0; held < 8; held++)
      for (int style = 0; style < 3; style++) begin
        power_cycle(held, style, 1'b0, 40ns);
        power_cycle(held, style, 1'b1, 200ns);
      end

    // releases 1 ns from either clock edge
    power_cycle(5, 0, 1'b0, 1ns);
    power_cycle(5, 0, 1'b0, 124ns);
    power_cycle(5, 0, 1'b0, 126ns);
    power_cycle(5, 0, 1'b0, 249ns);

    // step down to the lowest window during power-down
    load_nominal(250);
    settle(MOVED_LIMIT, count);
    held_mode = mode;
    check(valid && held_mode >= 6, "250 mV found before the power-down");
    pd = 1'b1;
    repeat (2) decision();
    load_nominal(25);
    repeat (2) decision();
    wake_edge(40ns, 0, WAKE_EDGES + 2, count);
    check(count == WAKE_EDGES && mode != held_mode && !valid,
          "first decision after the release leaves the held mode");
    settle(FRESH_LIMIT, count);
    check(count != 0 && valid && mode == 3'd0, "25 mV after the release ends in mode 0");

    // pd pulses short of a cycle, in the low and the high phase
    start_at(6);
    drive_clock(1'b0);
    #30ns;
    pd = 1'b1;
    #20ns;
    pd = 1'b0;
    #(HALF_PERIOD - 50ns);
    drive_clock(1'b1);
    #HALF_PERIOD;
    wake_edge(0ns, 1, WAKE_EDGES + 2, count);
    check(count == WAKE_EDGES && mode == 3'd6 && valid, "short pd in the low phase blanks and keeps the mode");
    #30ns;
    pd = 1'b1;
    #20ns;
    pd = 1'b0;
    #(HALF_PERIOD - 50ns);
    wake_edge(0ns, 0, WAKE_EDGES + 2, count);
    check(count == WAKE_EDGES && mode == 3'd6 && valid, "short pd in the high phase blanks and keeps the mode");

    // reset in power-down clears the mode
    start_at(4);
    pd = 1'b1;
    repeat (2) decision();
    rst_n = 1'b0;
    #10ns;
    check(mode == 3'd0 && therm == 7'd0, "reset in pd clears the mode");
    rst_n = 1'b1;
    pd    = 1'b0;
    load_set(0, 0);
    wake_edge(0ns, 0, WAKE_EDGES + 2, count);
    check(count == WAKE_EDGES && mode == 3'd0 && valid, "wake after reset in pd");

    // random moves and pd pulses on the nominal windows
    seed = 7;
    for (int trial = 0; trial < 400; trial++) begin
      load_nominal(5 + {$random(seed)} % 300);
      repeat ({$random(seed)} % 4) decision();
      if ({$random(seed)} % 8 == 0) begin
        held_mode = mode;
        pd = 1'b1;
        repeat ({$random(seed)} % 3) decision();
        #({$random(seed)} % 200 * 1ns);
        pd = 1'b0;
        repeat (WAKE_EDGES - 1) decision();
        check(mode == held_mode, "random pd keeps the mode");
      end
      load_nominal(5 + {$random(seed)} % 300);
      settle(MOVED_LIMIT, count);
      check(count != 0 && (valid ? holds(mode) : 1'b1), "random move settles");
      check_hold(2, "random move");
    end

    check(gate_faults == 0, $sformatf("gated clock clean, %0d faults", gate_faults));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
