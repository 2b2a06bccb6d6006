// Mode search controller of the misdet amplitude detector, on the switched supply vdd_ctrl.
`timescale 1ns / 1ps

module misdet_ctrl (
  input  logic       clk,         // clk_ctrl, stopped low by logic_if while off
  input  logic       sleep,       // high from off until vdd_ctrl is up
  input  logic       lo,
  input  logic       hi,
  input  logic [2:0] mode_kept,   // logic_if's keeper, on the always-on supply
  output logic [2:0] mode,
  output logic       ready,       // mode is loaded and may be kept
  output logic       valid,
  output logic       over,
  output logic       under
);

  localparam logic [2:0] BLANK_CYCLES = 3'd5;   // from the release, synchroniser and load included
  localparam logic [2:0] SYNC_CYCLES  = 3'd2;
  localparam logic [2:0] MODE_LOW     = 3'd0;
  localparam logic [2:0] MODE_HIGH    = 3'd7;

  logic [1:0] wake_sync;
  logic       awake;
  logic       lo_sample;
  logic       hi_sample;
  logic       moved;          // the mode changed on the last decision
  logic       moved_up;       // to a higher mode, so the output falls
  logic       settled;
  logic [2:0] blank_count;
  logic       blanking;
  logic       loading;
  logic [2:0] low_bound;
  logic [2:0] high_bound;
  logic [2:0] next_mode;
  logic [2:0] next_low;
  logic [2:0] next_high;
  logic       next_valid;
  logic       next_over;
  logic       next_under;
  logic [3:0] bound_sum;

  // WAKE SYNCHRONISER
  // sleep is asynchronous to clk, so every register is cleared at once and
  // released through these two flops.
  always_ff @(posedge clk or posedge sleep)
    if (sleep) wake_sync <= 2'b00;
    else       wake_sync <= {wake_sync[0], 1'b1};

  assign awake = wake_sync[1];

  // COMPARATOR SAMPLES
  always_ff @(negedge clk or posedge sleep)
    if (sleep) begin
      lo_sample <= 1'b0;
      hi_sample <= 1'b0;
    end else begin
      lo_sample <= lo;
      hi_sample <= hi;
    end

  // WAKE BLANKING
  // The count starts after the synchroniser's two cycles. The kept mode is
  // loaded on the first edge after it and ready rises on the next, so the
  // keeper never takes a cleared mode. The first decision comes on the sixth
  // edge after the release, 1.25 us after pd falls.
  assign blanking = blank_count != BLANK_CYCLES;
  assign loading  = awake && blank_count == SYNC_CYCLES;

  always_ff @(posedge clk or posedge sleep)
    if (sleep)                  blank_count <= SYNC_CYCLES;
    else if (awake && blanking) blank_count <= blank_count + 3'd1;

  always_ff @(posedge clk or posedge sleep)
    if (sleep)                           ready <= 1'b0;
    else if (awake && !loading && blanking) ready <= 1'b1;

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
  // Every register clears in sleep, as the unpowered domain would, and the
  // mode comes back from the keeper.
  always_ff @(posedge clk or posedge sleep)
    if (sleep)          mode <= MODE_LOW;
    else if (loading)   mode <= mode_kept;
    else if (!blanking) mode <= next_mode;

  always_ff @(posedge clk or posedge sleep)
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

endmodule
