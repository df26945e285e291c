module dll_sequencer #(
  parameter int PRESET_CYCLES  = 8,
  parameter int QUIET_CYCLES   = 16,
  parameter int CHECK_CYCLES   = 32,
  parameter int RELEASE_CYCLES = 256,
  parameter int LOSS_CYCLES    = 8
) (
  input  logic       clock,
  input  logic       reset_n,

  input  logic       enable,
  input  logic       hold,
  input  logic       manual,
  input  logic [2:0] manual_band,
  input  logic       restart,

  input  logic       sign,
  input  logic       harmonic,
  input  logic       rail_low,
  input  logic       search_low,
  input  logic       rail_high,

  output logic [2:0] band,
  output logic       preset,
  output logic       pump_en,
  output logic       lock,
  output logic       searching,
  output logic       fail_low,
  output logic       fail_high,
  output logic       fail_gap,
  output logic       fail_search,
  output logic       false_lock_event,
  output logic       loss_event
);

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    SETTLE,
    CHECK,
    LOCKED,
    FAILED
  } state_t;

  state_t     state, state_next;
  logic [2:0] band_next;
  logic [7:0] count, count_next;
  logic [7:0] elapsed, elapsed_next;
  logic       retried, retried_next;
  logic       hold_previous;
  logic       lock_next;
  logic       fail_low_next, fail_high_next, fail_gap_next, fail_search_next;
  logic       false_lock_next, loss_next;
  logic [2:0] start_band;
  logic       below_search;
  logic       unsettled;

  assign start_band   = manual ? manual_band : 3'd4;
  assign below_search = rail_low || search_low;
  assign unsettled    = harmonic || rail_high;

  always_comb begin
    state_next       = state;
    band_next        = band;
    count_next       = count;
    elapsed_next     = elapsed;
    retried_next     = retried;
    lock_next        = lock;
    fail_low_next    = fail_low;
    fail_high_next   = fail_high;
    fail_gap_next    = fail_gap;
    fail_search_next = fail_search;
    false_lock_next  = 1'b0;
    loss_next        = 1'b0;

    if (!enable) begin
      state_next       = IDLE;
      band_next        = start_band;
      lock_next        = 1'b0;
      fail_low_next    = 1'b0;
      fail_high_next   = 1'b0;
      fail_gap_next    = 1'b0;
      fail_search_next = 1'b0;

    // full search from the start band
    end else if (state == IDLE || restart || (hold_previous && !hold)) begin
      state_next       = PRESET;
      band_next        = start_band;
      count_next       = '0;
      retried_next     = 1'b0;
      lock_next        = 1'b0;
      fail_low_next    = 1'b0;
      fail_high_next   = 1'b0;
      fail_gap_next    = 1'b0;
      fail_search_next = 1'b0;

    // Hold freezes the search where it stands. A lock is still watched, so that the loss
    // flag records a drift, but the search only restarts when hold is left.
    end else if (hold) begin
      if (state == LOCKED) begin
        if (harmonic || rail_low || rail_high) begin
          count_next = count + 8'd1;
          if (count == 8'(LOSS_CYCLES - 1)) begin
            loss_next = lock;
            lock_next = 1'b0;
          end
        end else begin
          count_next = '0;
        end
      end

    end else begin
      case (state)

        // preset, then the direction
        PRESET: begin
          count_next = count + 8'd1;
          if (count == 8'(PRESET_CYCLES - 1)) begin
            count_next   = '0;
            elapsed_next = '0;
            if (!sign) begin
              state_next = SETTLE;
            end else if (manual || band == 3'd4) begin
              state_next     = FAILED;
              fail_high_next = 1'b1;
            end else begin
              state_next    = FAILED;
              fail_gap_next = 1'b1;
            end
          end
        end

        // released and settling
        SETTLE, CHECK: begin
          elapsed_next = elapsed + 8'd1;
          count_next   = count + 8'd1;
          if (below_search) begin
            count_next = '0;
            if (manual || band == 3'd0) begin
              state_next    = FAILED;
              fail_low_next = 1'b1;
            end else begin
              state_next = PRESET;
              band_next  = band - 3'd1;
            end
          end else if (state == CHECK && harmonic) begin
            false_lock_next = 1'b1;
            count_next      = '0;
            if (retried) begin
              state_next       = FAILED;
              fail_search_next = 1'b1;
            end else begin
              state_next   = PRESET;
              band_next    = start_band;
              retried_next = 1'b1;
            end
          end else if (elapsed == 8'(RELEASE_CYCLES - 1)) begin
            count_next = '0;
            if (retried) begin
              state_next       = FAILED;
              fail_search_next = 1'b1;
            end else begin
              state_next   = PRESET;
              band_next    = start_band;
              retried_next = 1'b1;
            end
          end else if (unsettled) begin
            state_next = SETTLE;
            count_next = '0;
          end else if (state == SETTLE && count == 8'(QUIET_CYCLES - 1)) begin
            state_next = CHECK;
            count_next = '0;
          end else if (state == CHECK && count == 8'(CHECK_CYCLES - 1)) begin
            state_next = LOCKED;
            count_next = '0;
            lock_next  = 1'b1;
          end
        end

        // loss-of-lock monitor
        LOCKED: begin
          if (harmonic || rail_low || rail_high) begin
            count_next = count + 8'd1;
            if (count == 8'(LOSS_CYCLES - 1)) begin
              loss_next    = 1'b1;
              lock_next    = 1'b0;
              state_next   = PRESET;
              band_next    = start_band;
              count_next   = '0;
              retried_next = 1'b0;
            end
          end else begin
            count_next = '0;
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state            <= IDLE;
      band             <= 3'd4;
      count            <= '0;
      elapsed          <= '0;
      retried          <= 1'b0;
      hold_previous    <= 1'b0;
      preset           <= 1'b1;
      pump_en          <= 1'b0;
      searching        <= 1'b0;
      lock             <= 1'b0;
      fail_low         <= 1'b0;
      fail_high        <= 1'b0;
      fail_gap         <= 1'b0;
      fail_search      <= 1'b0;
      false_lock_event <= 1'b0;
      loss_event       <= 1'b0;
    end else begin
      state            <= state_next;
      band             <= band_next;
      count            <= count_next;
      elapsed          <= elapsed_next;
      retried          <= retried_next;
      hold_previous    <= hold;
      preset           <= (state_next == IDLE || state_next == PRESET || state_next == FAILED);
      pump_en          <= !hold && (state_next == SETTLE || state_next == CHECK || state_next == LOCKED);
      searching        <= (state_next == PRESET || state_next == SETTLE || state_next == CHECK);
      lock             <= lock_next;
      fail_low         <= fail_low_next;
      fail_high        <= fail_high_next;
      fail_gap         <= fail_gap_next;
      fail_search      <= fail_search_next;
      false_lock_event <= false_lock_next;
      loss_event       <= loss_next;
    end
  end

endmodule
