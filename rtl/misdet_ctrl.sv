// Mode search controller of the misdet amplitude detector.
`timescale 1ns / 1ps

module misdet_ctrl (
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

  localparam logic [2:0] BLANK_CYCLES = 3'd5;   // from the release, synchroniser included
  localparam logic [2:0] SYNC_CYCLES  = 3'd2;
  localparam logic [2:0] MODE_LOW     = 3'd0;
  localparam logic [2:0] MODE_HIGH    = 3'd7;

  logic       sleep;          // clears everything but the mode
  logic [1:0] wake_sync;
  logic       awake;
  logic       gate_enable;
  logic       gated_clk;
  logic       lo_sample;
  logic       hi_sample;
  logic       moved;          // the mode changed on the last decision
  logic       moved_up;       // to a higher mode, so the output falls
  logic       settled;
  logic [2:0] blank_count;
  logic       blanking;
  logic [2:0] low_bound;
  logic [2:0] high_bound;
  logic [2:0] next_mode;
  logic [2:0] next_low;
  logic [2:0] next_high;
  logic       next_valid;
  logic       next_over;
  logic       next_under;
  logic [3:0] bound_sum;

  assign sleep = pd | ~rst_n;

  // WAKE SYNCHRONISER
  // It runs on the free clock because the gated clock is stopped until it
  // reports the release. Only these two flops and the gate see the clock
  // during power-down.
  always_ff @(posedge clk or posedge sleep)
    if (sleep) wake_sync <= 2'b00;
    else       wake_sync <= {wake_sync[0], 1'b1};

  assign awake = wake_sync[1];

  // CLOCK GATE
  // The latch is transparent while clk is low, so the enable can only change
  // between pulses and the gated clock carries no runt pulse. The enable
  // drops asynchronously with pd, which the latch holds off until clk is low.
  always_latch
    if (!clk) gate_enable <= awake;

  assign gated_clk = clk & gate_enable;

  // COMPARATOR SAMPLES
  always_ff @(negedge gated_clk or posedge sleep)
    if (sleep) begin
      lo_sample <= 1'b0;
      hi_sample <= 1'b0;
    end else begin
      lo_sample <= lo;
      hi_sample <= hi;
    end

  // WAKE BLANKING
  // The gated clock starts only after the synchroniser's two cycles, so the
  // count starts there and the first decision comes on the sixth edge after
  // the release, 1.25 us after pd falls.
  assign blanking = blank_count != BLANK_CYCLES;

  always_ff @(posedge gated_clk or posedge sleep)
    if (sleep)         blank_count <= SYNC_CYCLES;
    else if (blanking) blank_count <= blank_count + 3'd1;

  // SETTLING
  // After a move the output approaches its new level from the side it came
  // from, and at ss_cold it is still on its way at the sample, 125 ns on.
  // Only a reading past the far threshold is certain then. Any other reading
  // holds the mode for one cycle and is taken again 375 ns after the move.
  assign settled = !moved
                || ( moved_up && lo_sample && !hi_sample)
                || (!moved_up && hi_sample && !lo_sample);

  // SEARCH
  // A miss that crosses the bounds means the amplitude has moved. The bounds
  // then restart from the full range with this miss already applied, so the
  // decision is not wasted.
  always_comb begin
    next_low   = low_bound;
    next_high  = high_bound;
    next_valid = 1'b0;
    next_over  = 1'b0;
    next_under = 1'b0;

    if (!settled) begin
      // hold and sample again
    end else if (!lo_sample && !hi_sample) begin
      next_valid = 1'b1;
      next_low   = MODE_LOW;
      next_high  = MODE_HIGH;
    end else if (hi_sample && !lo_sample) begin
      if (mode == MODE_HIGH) begin
        next_over = 1'b1;
        next_low  = MODE_LOW;
        next_high = MODE_HIGH;
      end else begin
        next_low = mode + 3'd1;
        if (mode >= high_bound) next_high = MODE_HIGH;
      end
    end else if (lo_sample && !hi_sample) begin
      if (mode == MODE_LOW) begin
        next_under = 1'b1;
        next_low   = MODE_LOW;
        next_high  = MODE_HIGH;
      end else begin
        next_high = mode - 3'd1;
        if (mode <= low_bound) next_low = MODE_LOW;
      end
    end

    bound_sum = {1'b0, next_low} + {1'b0, next_high};

    // both comparators at once cannot come from one output, so hold
    if (!settled || next_valid || next_over || next_under || (lo_sample && hi_sample))
      next_mode = mode;
    else
      next_mode = 3'(bound_sum >> 1);
  end

  // DECISION REGISTERS
  // The mode is cleared by rst_n alone, so it survives power-down.
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n)         mode <= MODE_LOW;
    else if (!blanking) mode <= next_mode;

  always_ff @(posedge gated_clk or posedge sleep)
    if (sleep) begin
      low_bound  <= MODE_LOW;
      high_bound <= MODE_HIGH;
      valid      <= 1'b0;
      over       <= 1'b0;
      under      <= 1'b0;
      moved      <= 1'b0;
      moved_up   <= 1'b0;
    end else if (!blanking) begin
      low_bound  <= next_low;
      high_bound <= next_high;
      valid      <= next_valid;
      over       <= next_over;
      under      <= next_under;
      moved      <= next_mode != mode;
      moved_up   <= next_mode > mode;
    end

  // THERMOMETER CODE
  always_comb
    for (int k = 0; k < 7; k++)
      therm[k] = k < mode;

endmodule
