`timescale 1ns / 1ps

module misdet_ctrl_tb;

  localparam time HALF_PERIOD     = 125ns;   // 4 MHz decision clock
  localparam int  AMPLITUDE_MV    = 150;
  localparam int  FRESH_LIMIT     = 7;       // from a held mode: a miss, then three moves that each may wait once
  localparam int  MOVED_LIMIT     = 11;      // a move during a search costs four more at most
  localparam int  WAKE_EDGES      = 6;       // five blanked from the release, synchroniser included, one decision
  localparam time SLEEP_DELAY     = 100ns;   // logic_if holds sleep until vdd_ctrl is up (63 to 94 ns)
  localparam int  MESSAGE_LIMIT   = 40;
  localparam int  ABOVE           = 8;       // set index for an amplitude above every window
  localparam int  BELOW           = -1;      // set index for an amplitude below every window
  localparam real SWEEP_STEP_MV   = 20.0;
  localparam real SWEEP_TOP_MV    = 330.0;
  localparam real EDGE_OFFSET_MV  = 0.5;     // either side of every window edge
  localparam real OUTSIDE_MV      = 20.0;    // beyond the outermost window edges
  localparam real PROBE_MV        = 275.0;
  localparam int  RANDOM_TRIALS   = 120;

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

  misdet_domain #(.SLEEP_DELAY(SLEEP_DELAY)) dut (.*);

  // DETECTOR MODEL
  // The model sleeps while the stand-in's own cases run, because stepping it
  // there would take most of the run time.
  real  model_mv = 0.0;
  bit   parked   = 1'b0;
  real  model_out;
  logic model_lo;
  logic model_hi;

  misdet_model model (
    .amplitude (model_mv * 1.0e-3),
    .mode      (mode),
    .pd        (pd || parked),
    .out       (model_out),
    .lo        (model_lo),
    .hi        (model_hi)
  );

  // A second model on its own mode, for the reading after a move from 0 to 7
  logic [2:0] probe_mode = 3'd0;
  real        probe_out;
  logic       probe_lo;
  logic       probe_hi;

  misdet_model probe (
    .amplitude (PROBE_MV * 1.0e-3),
    .mode      (probe_mode),
    .pd        (1'b0),
    .out       (probe_out),
    .lo        (probe_lo),
    .hi        (probe_hi)
  );

  // MODEL WINDOWS
  // The trip points come from the parameter file that the model reads, and
  // the window edges from the model's static law.
  string params_path;
  string corner;
  real   trip_lo_v;
  real   trip_hi_v;
  real   edge_low_mv [8];
  real   edge_high_mv [8];
  real   centre_mv [8];

  task automatic read_params();
    int    fd;
    string line;
    string name;
    string text;
    real   value;
    bit    found_lo;
    bit    found_hi;
    if (!$value$plusargs("misdet_params=%s", params_path))
      $fatal(1, "no +misdet_params=PATH");
    if (!$value$plusargs("corner=%s", corner))
      $fatal(1, "no +corner=NAME");
    if (corner != "tt" && corner != "ss_cold" && corner != "ff_hot")
      $fatal(1, "unknown corner %s", corner);
    fd = $fopen(params_path, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", params_path);
    found_lo = 1'b0;
    found_hi = 1'b0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s %s", name, text) != 2) continue;
      if (name == "trip_lo_v" && $sscanf(text, "%f", value) == 1) begin
        trip_lo_v = value;
        found_lo  = 1'b1;
      end
      if (name == "trip_hi_v" && $sscanf(text, "%f", value) == 1) begin
        trip_hi_v = value;
        found_hi  = 1'b1;
      end
      if (name == "corner" && text != corner)
        $fatal(1, "%s is for corner %s, run with +corner=%s", params_path, text, corner);
    end
    $fclose(fd);
    if (!found_lo || !found_hi || trip_lo_v >= trip_hi_v)
      $fatal(1, "%s gives no usable trip_lo_v and trip_hi_v", params_path);
  endtask

  // Lowest amplitude at which the static output of mode m reaches level.
  // A function and not a task with an output: Icarus 13 crashes when such a
  // task writes an array element from inside another automatic task.
  function automatic real crossing(input int m, input real level);
    real low;
    real high;
    real middle;
    low  = 0.0;
    high = 1000.0;
    if (model.static_out(m, 0.0) >= level)
      return 0.0;
    if (model.static_out(m, high * 1.0e-3) < level)
      $fatal(1, "mode %0d does not reach %.3f V below %.0f mV", m, level, high);
    repeat (40) begin
      middle = (low + high) / 2.0;
      if (model.static_out(m, middle * 1.0e-3) >= level) high = middle;
      else                                              low  = middle;
    end
    return high;
  endfunction

  // The centre is where the output sits midway between the trip points on a log scale
  task automatic find_windows();
    for (int m = 0; m < 8; m++) begin
      edge_low_mv[m]  = crossing(m, trip_lo_v);
      edge_high_mv[m] = crossing(m, trip_hi_v);
      centre_mv[m]    = crossing(m, $sqrt(trip_lo_v * trip_hi_v));
      $display("mode %0d window %7.2f to %7.2f mV, centre %7.2f mV",
               m, edge_low_mv[m], edge_high_mv[m], centre_mv[m]);
    end
  endtask

  function automatic bit model_holds(input int m, input real amplitude);
    real level;
    level = model.static_out(m, amplitude * 1.0e-3);
    return level >= trip_lo_v && level <= trip_hi_v;
  endfunction

  // DETECTOR STAND-IN
  // Each mode has a window of amplitude in mV. With lag set, the first sample
  // after a move reads the mode next to the new one on the side of the old,
  // as an output still settling would.
  int         window_low [8];
  int         window_high [8];
  int         amplitude_mv = AMPLITUDE_MV;
  int         table_serial = 0;
  bit         lag          = 1'b0;
  logic [2:0] read_mode    = 3'd0;
  logic [2:0] last_mode    = 3'd0;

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

  // COMPARATOR SOURCE
  bit use_model = 1'b1;   // source of the case under test
  bit on_model  = 1'b1;   // source of the comparators right now

  always @(on_model or model_lo or model_hi or read_mode or amplitude_mv or table_serial or pd)
    if (on_model) begin
      lo = model_lo;
      hi = model_hi;
    end else if (pd) begin
      lo = 1'b0;
      hi = 1'b0;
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
    if (on_model)
      return model_holds(m, model_mv);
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
      if (messages < MESSAGE_LIMIT && on_model)
        $display("FAIL at %t: %s (mode %0d therm %b valid %b over %b under %b, model at %.2f mV)",
                 $realtime, what, mode, therm, valid, over, under, model_mv);
      else if (messages < MESSAGE_LIMIT)
        $display("FAIL at %t: %s (mode %0d therm %b valid %b over %b under %b, stand-in at %0d mV)",
                 $realtime, what, mode, therm, valid, over, under, amplitude_mv);
      messages++;
    end
  endtask

  // Prints the failures and checks of the section that ends here
  string section_name     = "";
  int    section_failures = 0;
  int    section_checks   = 0;

  task automatic section(input string name);
    if (section_name != "")
      $display("%s: %0d failures in %0d checks", section_name,
               failures - section_failures, checks - section_checks);
    section_name     = name;
    section_failures = failures;
    section_checks   = checks;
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

  // A new amplitude on the model comes at the end of the high phase, just
  // before a sample. The high phase is stretched by half a period then, so
  // the sample sees the model settled to it as it would after a move.
  task automatic set_amplitude(input real amplitude);
    model_mv = amplitude;
    if (on_model && clk && !pd) #HALF_PERIOD;
  endtask

  // EDGES BEFORE THE FALL OF SLEEP
  int clock_rises         = 0;
  int rises_at_sleep_fall = 0;

  always @(posedge clk) clock_rises++;
  always @(negedge dut.sleep) rises_at_sleep_fall = clock_rises;

  // MODE BEFORE THE LAST EDGE
  // A pd edge in the high phase after a move keeps the mode before it, since
  // the keeper is open only while the clock is low.
  logic [2:0] mode_before_edge;

  always @(posedge dut.clk_ctrl) mode_before_edge = dut.mode_ctrl;

  // CLOCK GATE MONITOR
  // A gated edge must coincide with an edge of the free clock, and the gate
  // must stay shut while pd is high.
  int gate_faults = 0;
  int gate_rises  = 0;
  bit gate_watch  = 1'b0;

  always @(posedge dut.clk_ctrl)
    if (gate_watch) begin
      gate_rises++;
      if ($time != last_rise || !clk || pd) gate_faults++;
    end

  always @(negedge dut.clk_ctrl)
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

  // Checks the result of a settle on the stand-in against the set that holds the amplitude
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

  // Checks the result of a settle on the model against its static law.
  // Outputs fall as the mode rises, so over and under are judged on the end modes.
  task automatic check_found(input int count, input int limit, input string what);
    bit ok;
    bit covered;
    ok      = count >= 1 && count <= limit;
    covered = 1'b0;
    for (int m = 0; m < 8; m++)
      covered |= model_holds(m, model_mv);
    if (model.static_out(7, model_mv * 1.0e-3) > trip_hi_v)
      ok &= over && mode == 3'd7;
    else if (model.static_out(0, model_mv * 1.0e-3) < trip_lo_v)
      ok &= under && mode == 3'd0;
    else if (covered)
      ok &= valid && holds(mode);
    else
      ok = 1'b0;
    check(ok, $sformatf("%s: %.2f mV in %0d decisions, limit %0d%s", what, model_mv,
                        count, limit, covered ? "" : ", in a gap between windows"));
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

  // Brings the controller to a held mode. The stand-in places it, while the
  // model follows at the centre of that mode's window, and a case on the
  // model then takes over from there. A case on the model that already
  // holds that mode starts where it is.
  task automatic start_at(input int start_mode);
    int count;
    if (use_model && on_model && mode == start_mode && valid) return;
    on_model = 1'b0;
    model_mv = centre_mv[start_mode];
    load_set(start_mode, start_mode);
    settle(MOVED_LIMIT, count);
    check(count != 0 && valid && mode == start_mode,
          $sformatf("start at mode %0d", start_mode));
    if (use_model) begin
      on_model = 1'b1;
      check_hold(1, $sformatf("model holds start mode %0d", start_mode));
    end
  endtask

  // Runs the decisions after a wake. A pd still high is released
  // release_phase after the first falling edge. edges_done counts edges
  // already past since the release. Returns the count of free clock edges
  // after the release at which the mode or the flags first changed, or 0.
  // Edges that rise while sleep is still high after the release are not
  // counted, since the controller starts from the fall of sleep.
  task automatic wake_edge(input time release_phase, input int edges_done, input int limit,
                           output int edge_count);
    logic [2:0] held_mode;
    int         rises_at_release;
    int         lost;
    int         late;
    int         edge_index;
    bit         seen;
    held_mode        = mode;
    rises_at_release = clock_rises - edges_done;
    late             = pd && release_phase > HALF_PERIOD;
    edge_count       = 0;
    seen             = 1'b0;
    for (int k = 1; k <= limit + late - edges_done && !seen; k++) begin
      edge_index = k - late + edges_done;
      if (k == 1 && pd) begin
        drive_clock(1'b0);
        if (!late) begin
          #release_phase;
          pd = 1'b0;
          rises_at_release = clock_rises;
          #(HALF_PERIOD - release_phase);
          drive_clock(1'b1);
          #HALF_PERIOD;
        end else begin
          #HALF_PERIOD;
          drive_clock(1'b1);
          #(release_phase - HALF_PERIOD);
          pd = 1'b0;
          rises_at_release = clock_rises;
          #(2 * HALF_PERIOD - release_phase);
        end
        check_outputs();
      end else begin
        decision();
      end
      lost = dut.sleep ? clock_rises - rises_at_release : rises_at_sleep_fall - rises_at_release;
      if (lost < 0) lost = 0;
      if (edge_index - lost == WAKE_EDGES - 1)
        check(dut.ready && dut.mode_ctrl == held_mode, "kept mode loaded and ready before the first decision");
      if (mode != held_mode || valid || over || under) begin
        edge_count = edge_index - lost;
        seen       = 1'b1;
      end
    end
  endtask

  // POWER-DOWN CYCLE
  // style 0 keeps the clock running, 1 stops it low, 2 stops it high.
  // With move set, the amplitude goes to the window four modes away during pd.
  task automatic power_cycle(input int held, input int style, input bit move,
                             input time release_phase);
    int edge_count;
    start_at(held);
    #(HALF_PERIOD / 2);
    pd = 1'b1;
    #1ns;
    check(!valid && !over && !under && mode == held, "flags drop at once with pd, mode stays");
    if (move) set_amplitude(centre_mv[(held + 4) % 8]);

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
    if (holds(held))
      check(mode == held && valid, "amplitude held by the kept mode, first decision is valid there");
    else
      check(mode != held && !valid, "amplitude left the kept mode, first decision moves the mode");
  endtask

  // MODEL SWEEPS
  int move_starts [4] = '{0, 3, 4, 7};   // start modes of the moves during a search

  // Every start mode against amplitudes across the range and on both sides
  // of every window edge. Then searches from either end mode and from the
  // middle toward either end of the range, with the amplitude moved to every
  // window centre or beyond the ends after one to three decisions. The
  // stand-in covers every set of modes, so the model cases are limited to
  // what its timing adds, to keep the run short.
  task automatic model_sweeps();
    real amplitudes[$];
    real ends[$];
    real targets[$];
    real top;
    int  count;
    bit  skip;

    top = edge_high_mv[7] + OUTSIDE_MV > SWEEP_TOP_MV ? edge_high_mv[7] + OUTSIDE_MV : SWEEP_TOP_MV;
    for (real a = SWEEP_STEP_MV / 2.0; a <= top; a += SWEEP_STEP_MV)
      amplitudes.push_back(a);
    for (int m = 0; m < 8; m++) begin
      if (edge_low_mv[m] > EDGE_OFFSET_MV) begin
        amplitudes.push_back(edge_low_mv[m] - EDGE_OFFSET_MV);
        amplitudes.push_back(edge_low_mv[m] + EDGE_OFFSET_MV);
      end
      amplitudes.push_back(edge_high_mv[m] - EDGE_OFFSET_MV);
      amplitudes.push_back(edge_high_mv[m] + EDGE_OFFSET_MV);
    end

    for (int start = 0; start < 8; start++)
      foreach (amplitudes[i]) begin
        start_at(start);
        set_amplitude(amplitudes[i]);
        settle(FRESH_LIMIT, count);
        check_found(count, FRESH_LIMIT, $sformatf("model from mode %0d", start));
        check_hold(2, $sformatf("model at %.2f mV", amplitudes[i]));
      end

    for (int m = 0; m < 8; m++)
      targets.push_back(centre_mv[m]);
    targets.push_back(edge_high_mv[7] + OUTSIDE_MV);
    ends.push_back(edge_high_mv[7] + OUTSIDE_MV);
    if (edge_low_mv[0] > OUTSIDE_MV) begin
      targets.push_back(edge_low_mv[0] - OUTSIDE_MV);
      ends.push_back(edge_low_mv[0] - OUTSIDE_MV);
    end else begin
      ends.push_back(centre_mv[0]);
    end

    foreach (move_starts[i])
      foreach (ends[e])
        for (int steps = 1; steps <= 3; steps++)
          foreach (targets[t]) begin
            if (targets[t] == ends[e]) continue;
            start_at(move_starts[i]);
            set_amplitude(ends[e]);
            skip = 1'b0;
            for (int k = 0; k < steps; k++) begin
              decision();
              skip |= valid || over || under;
            end
            if (skip) continue;
            set_amplitude(targets[t]);
            settle(MOVED_LIMIT, count);
            check_found(count, MOVED_LIMIT,
                        $sformatf("model from mode %0d toward %.2f mV, moved after %0d",
                                  move_starts[i], ends[e], steps));
          end
  endtask

  // STAND-IN SWEEPS
  // Every start mode against every contiguous set, ends included, moves
  // during a search and pairs of nominal amplitudes, all with lagging outputs
  task automatic stand_in_sweeps();
    int count;
    bit skip;

    use_model = 1'b0;
    on_model  = 1'b0;
    parked    = 1'b1;
    lag       = 1'b1;

    for (int start = 0; start < 8; start++)
      for (int first = BELOW; first <= ABOVE; first++)
        for (int last = first; last <= ABOVE; last++) begin
          if ((first == BELOW || first == ABOVE || last == BELOW || last == ABOVE) && first != last)
            continue;
          start_at(start);
          load_set(first, last);
          settle(FRESH_LIMIT, count);
          check_result(first, last, count, FRESH_LIMIT, $sformatf("stand-in from mode %0d", start));
          check_hold(3, "set");
        end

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
                         $sformatf("stand-in from mode %0d toward %0d, moved after %0d",
                                   start, target, steps));
          end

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
                $sformatf("stand-in %0d to %0d mV in %0d decisions", from_mv, to_mv, count));
      end

    // the model wakes on the stand-in before the next case needs it
    lag       = 1'b0;
    parked    = 1'b0;
    use_model = 1'b1;
    repeat (WAKE_EDGES) decision();
  endtask

  // READING AFTER A MOVE FROM 0 TO 7
  // At ss_cold the gate bias is still on its way 125 ns after the move, so
  // the model must read hi there. The move and the sample follow the clock.
  task automatic probe_far_move();
    bit reading;
    check(probe_mode == 3'd0 && probe_hi && !probe_lo, "probe clips in mode 0 before the move");
    drive_clock(1'b0);
    #HALF_PERIOD;
    drive_clock(1'b1);
    probe_mode = 3'd7;
    #HALF_PERIOD;
    reading = probe_hi;
    check_outputs();
    check(reading, $sformatf("%s: first reading after a move from 0 to 7 at %.0f mV is hi",
                             corner, PROBE_MV));
  endtask

  // POWER-DOWN CASES
  task automatic power_cases();
    int count;
    int held_mode;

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
    set_amplitude(250.0);
    settle(MOVED_LIMIT, count);
    held_mode = mode;
    check(valid && holds(held_mode) && !model_holds(held_mode, 25.0), "250 mV found before the power-down");
    pd = 1'b1;
    repeat (2) decision();
    set_amplitude(25.0);
    repeat (2) decision();
    wake_edge(40ns, 0, WAKE_EDGES + 2, count);
    check(count == WAKE_EDGES && mode != held_mode && !valid,
          "first decision after the release leaves the held mode");
    settle(FRESH_LIMIT, count);
    check_found(count, FRESH_LIMIT, "25 mV after the release");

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
    set_amplitude(centre_mv[0]);
    pd = 1'b0;
    wake_edge(0ns, 0, WAKE_EDGES + 2, count);
    check(count == WAKE_EDGES && mode == 3'd0 && valid, "wake after reset in pd");
  endtask

  // RANDOM MOVES AND PD PULSES
  // The seed is a module variable: $random writing an automatic one
  // corrupts the heap of Icarus 13.
  int seed = 7;

  task automatic random_cases();
    int count;
    int held_mode;
    int before_mode;

    for (int trial = 0; trial < RANDOM_TRIALS; trial++) begin
      set_amplitude(5 + {$random(seed)} % 325);
      repeat ({$random(seed)} % 4) decision();
      if ({$random(seed)} % 8 == 0) begin
        held_mode   = mode;
        before_mode = mode_before_edge;
        pd = 1'b1;
        repeat ({$random(seed)} % 3) decision();
        #({$random(seed)} % 200 * 1ns);
        pd = 1'b0;
        repeat (WAKE_EDGES - 1) decision();
        check(mode == held_mode || mode == before_mode, "random pd keeps the mode or the one before it");
      end
      set_amplitude(5 + {$random(seed)} % 325);
      settle(MOVED_LIMIT, count);
      check_found(count, MOVED_LIMIT, "random move");
      check_hold(2, "random move");
    end
  endtask

  // SEQUENCE
  initial begin
    logic [4:0] unknown_ports;

    $timeformat(-9, 1, " ns", 12);
    read_params();

    // RESET
    // rst_n starts unknown and falls at 1 ns, so the reset is an edge. The
    // model has read its file by then.
    unknown_ports = '0;
    #1ns;
    find_windows();
    section("reset");
    model_mv = centre_mv[0];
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

    if (corner == "ss_cold") begin
      section("reading after a move from 0 to 7");
      probe_far_move();
    end

    // +probe_only stops here, for the short tests of this testbench
    if (!$test$plusargs("probe_only")) begin
      section("model sweeps");
      model_sweeps();
      section("stand-in sweeps");
      stand_in_sweeps();
      section("power-down on the model");
      power_cases();
      section("random moves on the model");
      random_cases();
    end

    check(gate_faults == 0, $sformatf("gated clock clean, %0d faults", gate_faults));
    section("");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
