`timescale 1ns / 1ps

module bist_tb;

  localparam int  LEVELS         = 3;
  localparam real CLOCK_HALF_NS  = 125.0;   // 4 MHz decision clock
  localparam int  WAKE_CYCLES    = 5;       // synchroniser and blanking before the first decision
  localparam int  DECISION_LIMIT = 16;
  localparam real SETTLE_NS      = 3000.0;  // over 25 time constants of the slowest gate bias
  localparam int  ADC_BITS       = 10;
  localparam real ADC_FULL_SCALE = 1.2;     // V

  // TEST AMPLIFIER
  real gain_db = 12.0;
  real gain;
  real level_mv [LEVELS] = '{30.0, 45.0, 60.0};

  real amplitude_in  = 0.0;
  real amplitude_out = 0.0;

  always @(amplitude_in) amplitude_out = gain * amplitude_in;

  // DETECTORS AND CONTROLLERS
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd    = 1'b0;
  logic [2:0] mode_in;
  logic [2:0] mode_out;
  real        out_in;
  real        out_out;
  logic       lo_in;
  logic       hi_in;
  logic       lo_out;
  logic       hi_out;
  logic       valid_in;
  logic       valid_out;
  logic       over_in;
  logic       over_out;
  logic       under_in;
  logic       under_out;

  always #(CLOCK_HALF_NS) clk = ~clk;

  // The tester holds each detector in the mode that its search found while
  // it reads the output with the carrier off.
  logic       hold = 1'b0;
  logic [2:0] held_in;
  logic [2:0] held_out;
  wire  [2:0] detector_mode_in  = hold ? held_in : mode_in;
  wire  [2:0] detector_mode_out = hold ? held_out : mode_out;

  misdet_model input_detector (
    .amplitude (amplitude_in),
    .mode      (detector_mode_in),
    .pd        (pd),
    .out       (out_in),
    .lo        (lo_in),
    .hi        (hi_in)
  );

  misdet_domain input_control (
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (pd),
    .lo    (lo_in),
    .hi    (hi_in),
    .mode  (mode_in),
    .therm (),
    .valid (valid_in),
    .over  (over_in),
    .under (under_in)
  );

  misdet_model output_detector (
    .amplitude (amplitude_out),
    .mode      (detector_mode_out),
    .pd        (pd),
    .out       (out_out),
    .lo        (lo_out),
    .hi        (hi_out)
  );

  misdet_domain output_control (
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (pd),
    .lo    (lo_out),
    .hi    (hi_out),
    .mode  (mode_out),
    .therm (),
    .valid (valid_out),
    .over  (over_out),
    .under (under_out)
  );

  // DATASHEET LAW
  // This instance is held in power-down and only its static_out is called,
  // so it never steps.
  real        idle_amplitude = 0.0;
  logic [2:0] idle_mode      = 3'd0;
  logic       asleep         = 1'b1;
  real        idle_out;
  logic       idle_lo;
  logic       idle_hi;

  misdet_model #(.PLUSARG("misdet_typical")) typical (
    .amplitude (idle_amplitude),
    .mode      (idle_mode),
    .pd        (asleep),
    .out       (idle_out),
    .lo        (idle_lo),
    .hi        (idle_hi)
  );

  // READ-OUT
  // The tester reads each output through a 10-bit ADC of 1.2 V full scale,
  // and takes the middle of the code.
  function automatic real adc(input real volts);
    real lsb;
    int  code;
    lsb = ADC_FULL_SCALE / (1 << ADC_BITS);
    code = $floor(volts / lsb);
    if (code < 0) code = 0;
    if (code > (1 << ADC_BITS) - 1) code = (1 << ADC_BITS) - 1;
    return (code + 0.5) * lsb;
  endfunction

  // INVERSION
  // The tester knows the typical law, and scales its output at no carrier to
  // the one that it read from the part in the same mode, because that output
  // moves most from corner to corner (0.26 V at ss_cold to 0.47 V at ff_hot in
  // mode 0). own inverts with the corner's own law instead, uncalibrated.
  function automatic real law(input bit own, input int mode, input real amplitude, input real baseline);
    if (own) return input_detector.static_out(mode, amplitude);
    return typical.compressed(baseline * typical.rectified(amplitude));
  endfunction

  // The linear output under the mirror's compression that reads volts
  function automatic real linear_of(input real volts);
    real low;
    real high;
    real middle;
    low = 0.0;
    high = volts;
    while (typical.compressed(high) < volts) begin
      high = 2.0 * high;
      if (high > 100.0)
        $fatal(1, "bist: %.4f V lies above the typical law's ceiling", volts);
    end
    while (high - low > 1.0e-12) begin
      middle = 0.5 * (low + high);
      if (typical.compressed(middle) > volts) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Amplitude that gives volts in mode; a reading at or below the output with
  // no carrier has none, which stops the run.
  function automatic real invert(input bit own, input int mode, input real volts, input real baseline);
    real low;
    real high;
    real middle;
    if (law(own, mode, 0.0, baseline) >= volts)
      $fatal(1, "bist: %.4f V in mode %0d is at or below the output with no carrier", volts, mode);
    low = 0.0;
    high = 0.25;
    while (law(own, mode, high, baseline) <= volts) begin
      high = 2.0 * high;
      if (high > 8.0)
        $fatal(1, "bist: mode %0d never reaches %.4f V", mode, volts);
    end
    while (high - low > 1.0e-10) begin
      middle = 0.5 * (low + high);
      if (law(own, mode, middle, baseline) > volts) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // SEARCH
  task automatic search(input int level);
    int cycles;

    rst_n = 1'b0;
    amplitude_in = 1.0e-3 * level_mv[level];
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    cycles = 0;
    while (!(valid_in && valid_out)) begin
      @(posedge clk);
      #1;
      cycles++;
      if (cycles > WAKE_CYCLES + DECISION_LIMIT)
        $fatal(1, {"bist: level %0d (%.1f mV) has no valid mode after %0d decisions: ",
                   "input mode %0d valid %b over %b under %b, output mode %0d valid %b over %b under %b"},
               level + 1, level_mv[level], DECISION_LIMIT,
               mode_in, valid_in, over_in, under_in, mode_out, valid_out, over_out, under_out);
    end
  endtask

  // MEASUREMENT
  initial begin
    int  level;
    int  searched_in;
    int  searched_out;
    real read_in;
    real read_out;
    real base_in;
    real base_out;
    real estimate_in;
    real estimate_out;
    real own_in;
    real own_out;
    real predicted_db;
    real error_db;
    real own_error_db;
    real worst_db;
    real own_worst_db;
    real given_mv;

    void'($value$plusargs("gain_db=%f", gain_db));
    for (level = 0; level < LEVELS; level++)
      if ($value$plusargs($sformatf("level%0d_mv=%%f", level + 1), given_mv))
        level_mv[level] = given_mv;
    gain = 10.0 ** (gain_db / 20.0);
    $display("gain_db = %.4f", gain_db);

    worst_db = 0.0;
    own_worst_db = 0.0;

    for (level = 0; level < LEVELS; level++) begin
      search(level);
      searched_in = mode_in;
      searched_out = mode_out;
      #(SETTLE_NS);
      if (!(valid_in && valid_out) || mode_in != searched_in || mode_out != searched_out)
        $fatal(1, "bist: level %0d left its modes %0d and %0d while settling", level + 1,
               searched_in, searched_out);

      read_in = adc(out_in);
      read_out = adc(out_out);

      // Carrier off, modes held
      held_in = mode_in;
      held_out = mode_out;
      hold = 1'b1;
      amplitude_in = 0.0;
      #(SETTLE_NS);
      base_in = adc(out_in);
      base_out = adc(out_out);
      hold = 1'b0;

      estimate_in = invert(1'b0, searched_in, read_in, linear_of(base_in));
      estimate_out = invert(1'b0, searched_out, read_out, linear_of(base_out));
      own_in = invert(1'b1, searched_in, read_in, 0.0);
      own_out = invert(1'b1, searched_out, read_out, 0.0);

      $display("level%0d_input_mv = %.3f", level + 1, level_mv[level]);
      $display("level%0d_mode_in = %0d", level + 1, searched_in);
      $display("level%0d_mode_out = %0d", level + 1, searched_out);
      $display("level%0d_read_in_v = %.5f", level + 1, read_in);
      $display("level%0d_read_out_v = %.5f", level + 1, read_out);
      $display("level%0d_base_in_v = %.5f", level + 1, base_in);
      $display("level%0d_base_out_v = %.5f", level + 1, base_out);

      own_error_db = 20.0 * $log10(own_out / own_in) - gain_db;
      if (magnitude(own_error_db) > own_worst_db) own_worst_db = magnitude(own_error_db);
      predicted_db = 20.0 * $log10(estimate_out / estimate_in);
      error_db = predicted_db - gain_db;
      if (magnitude(error_db) > worst_db) worst_db = magnitude(error_db);
      $display("level%0d_estimate_in_mv = %.4f", level + 1, 1.0e3 * estimate_in);
      $display("level%0d_estimate_out_mv = %.4f", level + 1, 1.0e3 * estimate_out);
      $display("level%0d_gain_db = %.4f", level + 1, predicted_db);
      $display("level%0d_error_db = %.4f", level + 1, error_db);
      $display("level%0d_own_error_db = %.4f", level + 1, own_error_db);
    end

    $display("own_gain_error_db = %.4f", own_worst_db);
    $display("gain_error_db = %.4f", worst_db);
    $finish;
  end

endmodule
