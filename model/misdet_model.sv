// Timed real-number model of the misdet amplitude detector.
`timescale 1ns / 1ps

module misdet_model #(
  parameter real   STEP_NS = 1.0,
  parameter string PLUSARG = "misdet_params"   // names the plusarg that gives the parameter file
) (
  input  real        amplitude,   // carrier amplitude at rf, V
  input  logic [2:0] mode,
  input  logic       pd,
  output real        out,         // V
  output logic       lo,
  output logic       hi
);

  localparam real SETTLED_V = 1.0e-7;

  // PARAMETERS
  localparam int REQUIRED = 29;
  localparam int FIELDS   = 32;

  // The last three names are informational and may carry any text.
  function automatic string field_name(input int index);
    case (index)
      0:  return "n_vt_v";
      1:  return "n_vt_rf_v";
      2:  return "k";
      3:  return "dibl";
      4:  return "drain_share";
      5:  return "base0_v";
      6:  return "base1_v";
      7:  return "base2_v";
      8:  return "base3_v";
      9:  return "base4_v";
      10: return "base5_v";
      11: return "base6_v";
      12: return "base7_v";
      13: return "dv1_v";
      14: return "dv2_v";
      15: return "dv3_v";
      16: return "dv4_v";
      17: return "dv5_v";
      18: return "dv6_v";
      19: return "dv7_v";
      20: return "sat_v";
      21: return "sat_power";
      22: return "tau_out_ns";
      23: return "tau_bias_ns";
      24: return "wake_ns";
      25: return "trip_lo_v";
      26: return "trip_hi_v";
      27: return "delay_lo_ns";
      28: return "delay_hi_ns";
      29: return "corner";
      30: return "sample";
      31: return "source";
      default: return "";
    endcase
  endfunction

  real n_vt;        // slope of the mode steps, drain following the current
  real n_vt_rf;     // slope at the carrier, drain held
  real k;           // share of the carrier at the gate
  real dibl;
  real drain_share; // in-phase share of the gate's swing on the drain
  real base [8];    // linear output of each mode at no carrier
  real dv [8];      // gate bias below mode 0
  real sat;         // mirror's output ceiling
  real sat_power;
  real tau_out;
  real tau_bias;
  real wake;
  real trip_lo;
  real trip_hi;
  real delay_lo;
  real delay_hi;
  bit  loaded;

  string params_path;
  real   given_value [REQUIRED];
  int    given_line [FIELDS];   // 0 while absent

  function automatic void require(input bit ok, input int line_number, input string message);
    if (!ok)
      $fatal(1, "misdet_model: %s line %0d: %s", params_path, line_number, message);
  endfunction

  function automatic int field(input string name);
    for (int index = 0; index < FIELDS; index++)
      if (name == field_name(index)) return index;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return given_value[field(name)];
  endfunction

  function automatic void check_range(input bit ok, input string name, input string rule);
    require(ok, given_line[field(name)], {name, " ", rule});
  endfunction

  // Called from every entry point, so that a testbench may use static_out at
  // time 0 before the initial block of this module has run. The function is
  // static because $sscanf into an automatic string crashes Icarus 13.
  function void load_parameters();
    string line;
    string name;
    string rest;
    real   number;
    int    handle;
    int    line_number;
    int    index;

    if (loaded) return;

    if (!$value$plusargs({PLUSARG, "=%s"}, params_path))
      $fatal(1, "misdet_model: no parameter file, run with +%s=PATH", PLUSARG);
    handle = $fopen(params_path, "r");
    if (handle == 0)
      $fatal(1, "misdet_model: cannot open parameter file %s", params_path);

    // Name and value lines
    for (index = 0; index < FIELDS; index++) given_line[index] = 0;
    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;

      index = field(name);
      require(index >= 0, line_number, {"unknown name ", name});
      require(given_line[index] == 0, line_number,
              $sformatf("%s repeated, first given on line %0d", name, given_line[index]));
      given_line[index] = line_number;
      if (index >= REQUIRED) begin
        require($sscanf(line, "%s %s", name, rest) == 2, line_number, {name, " has no value"});
        continue;
      end

      require($sscanf(line, "%s %f %s", name, number, rest) == 2, line_number,
              {"expected a name and a number: ", line});
      given_value[index] = number;
    end
    $fclose(handle);

    for (index = 0; index < REQUIRED; index++)
      require(given_line[index] != 0, line_number + 1, {"missing ", field_name(index)});

    n_vt = value_of("n_vt_v");
    n_vt_rf = value_of("n_vt_rf_v");
    k = value_of("k");
    dibl = value_of("dibl");
    drain_share = value_of("drain_share");
    dv[0] = 0.0;
    for (int step = 1; step < 8; step++) dv[step] = value_of($sformatf("dv%0d_v", step));
    for (int step = 0; step < 8; step++) base[step] = value_of($sformatf("base%0d_v", step));
    sat = value_of("sat_v");
    sat_power = value_of("sat_power");
    tau_out = value_of("tau_out_ns");
    tau_bias = value_of("tau_bias_ns");
    wake = value_of("wake_ns");
    trip_lo = value_of("trip_lo_v");
    trip_hi = value_of("trip_hi_v");
    delay_lo = value_of("delay_lo_ns");
    delay_hi = value_of("delay_hi_ns");

    // Physical ranges
    check_range(n_vt > 0.0, "n_vt_v", "must be positive");
    check_range(n_vt_rf > 0.0, "n_vt_rf_v", "must be positive");
    check_range(k > 0.0, "k", "must be positive");
    check_range(dibl >= 0.0, "dibl", "must not be negative");
    for (int step = 0; step < 8; step++)
      check_range(base[step] > 0.0, $sformatf("base%0d_v", step), "must be positive");
    for (int step = 1; step < 8; step++)
      check_range(dv[step] > dv[step - 1], $sformatf("dv%0d_v", step), "must exceed the mode below");
    check_range(sat > 0.0, "sat_v", "must be positive");
    check_range(sat_power > 0.0, "sat_power", "must be positive");
    check_range(tau_out > 0.0, "tau_out_ns", "must be positive");
    check_range(tau_bias > 0.0, "tau_bias_ns", "must be positive");
    check_range(wake >= 0.0, "wake_ns", "must not be negative");
    check_range(delay_lo >= 0.0, "delay_lo_ns", "must not be negative");
    check_range(delay_hi >= 0.0, "delay_hi_ns", "must not be negative");
    check_range(trip_lo < trip_hi, "trip_lo_v", "must lie below trip_hi_v");

    loaded = 1'b1;
  endfunction

  // STATIC LAW
  // I0 by the polynomial forms of Abramowitz and Stegun (9.8.1 and 9.8.2),
  // within 1e-7 relative of the series and far cheaper per step.
  function automatic real bessel_i0(input real x);
    real t;
    real u;
    t = (x < 0.0 ? -x : x) / 3.75;
    if (t <= 1.0) begin
      t = t * t;
      return 1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492
                 + t * (0.2659732 + t * (0.0360768 + t * 0.0045813)))));
    end
    u = 1.0 / t;
    return $exp(3.75 * t) / $sqrt(3.75 * t)
           * (0.39894228 + u * (0.01328592 + u * (0.00225319 + u * (-0.00157565
           + u * (0.00916281 + u * (-0.02057706 + u * (0.02635537 + u * (-0.01647633
           + u * 0.00392377))))))));
  endfunction

  // The modes' outputs at no carrier are joined by straight lines in ln(out)
  // against the gate bias, and carried on at the slope n_vt past either end.
  function automatic real carrierless(input real drop);
    int step;
    if (drop <= dv[0]) return base[0] * $exp((dv[0] - drop) / n_vt);
    if (drop >= dv[7]) return base[7] * $exp((dv[7] - drop) / n_vt);
    step = 1;
    while (drop > dv[step]) step++;
    return base[step - 1] * $exp((drop - dv[step - 1]) / (dv[step] - dv[step - 1])
                                 * $ln(base[step] / base[step - 1]));
  endfunction

  // At the carrier the drain holds still, so the gate swings against the
  // slope n_vt_rf, helped by DIBL on the share of the swing that Cgd puts on
  // the drain. The rectified current then moves the drain's mean through the
  // cascode, which takes back the part that the mode steps show as n_vt.
  function automatic real rectified(input real amplitude);
    load_parameters();
    return $pow(bessel_i0(k * (1.0 + dibl * drain_share) * amplitude / n_vt_rf), n_vt_rf / n_vt);
  endfunction

  // Headroom of the mirror's output
  function automatic real compressed(input real linear);
    load_parameters();
    return linear / $pow(1.0 + $pow(linear / sat, sat_power), 1.0 / sat_power);
  endfunction

  function automatic real law(input real drop, input real amplitude);
    return compressed(carrierless(drop) * rectified(amplitude));
  endfunction

  function automatic real static_out(input int mode, input real amplitude);
    load_parameters();
    if (mode < 0 || mode > 7)
      $fatal(1, "misdet_model: static_out of mode %0d", mode);
    return law(dv[mode], amplitude);
  endfunction

  // STATE
  wire     powered_down = (pd !== 1'b0);   // an unknown pd counts as asserted
  real     drop;                           // gate bias below mode 0, lagging dv[mode]
  real     bias_step;
  real     output_step;
  bit      was_down;
  realtime wake_end;

  // An unknown mode holds the gate bias where it is.
  function automatic real bias_target();
    return $isunknown(mode) ? drop : dv[mode];
  endfunction

  function automatic bit near(input real a, input real b);
    return (a - b < SETTLED_V) && (b - a < SETTLED_V);
  endfunction

  // POWER-DOWN
  always @(powered_down or mode)
    if (powered_down) begin
      out = 0.0;
      drop = bias_target();
      was_down = 1'b1;
    end else if (was_down) begin
      wake_end = $realtime + wake;
      was_down = 1'b0;
    end

  // INTEGRATOR
  // Each step is the exact exponential update, so any step is stable. Once
  // the bias and the output have settled the loop waits for an input to move
  // instead of stepping, which keeps long logic simulations fast.
  function automatic bit advance();
    real level;
    if (powered_down) return 1'b1;
    drop = drop + (bias_target() - drop) * bias_step;
    if ($realtime < wake_end) return 1'b0;
    level = law(drop, amplitude);
    out = out + (level - out) * output_step;
    return near(drop, bias_target()) && near(out, level);
  endfunction

  initial begin
    load_parameters();
    bias_step = 1.0 - $exp(-STEP_NS / tau_bias);
    output_step = 1.0 - $exp(-STEP_NS / tau_out);
    drop = bias_target();
    out = powered_down ? 0.0 : law(drop, amplitude);

    forever begin
      #(STEP_NS);
      if (advance()) begin
        if (!powered_down) begin
          drop = bias_target();
          out = law(drop, amplitude);
        end
        @(amplitude or mode or pd);
      end
    end
  end

  // COMPARATORS
  // The power-down term is applied ahead of the delay as well as behind it,
  // so a decision taken before power-down cannot land after the release, and
  // each comparator takes its own delay to assert after wake-up.
  wire  below = !powered_down && out < trip_lo;
  wire  above = !powered_down && out > trip_hi;
  logic below_late = 1'b0;
  logic above_late = 1'b0;

  always @(below) below_late <= #(delay_lo) below;
  always @(above) above_late <= #(delay_hi) above;

  assign lo = below_late && !powered_down;
  assign hi = above_late && !powered_down;

endmodule
