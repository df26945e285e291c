module dll_sequencer #(
  parameter int PRESET_CYCLES  = 8,
  parameter int QUIET_CYCLES   = 16,
  parameter int CHECK_CYCLES   = 32,
  parameter int RELEASE_CYCLES = 256,
  parameter int LOSS_CYCLES    = 8,
  parameter int RETRY_CYCLES   = 1024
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
  output logic [5:0] status,   // STATUS bits 5 to 0
  output logic [1:0] events    // loss of lock, false lock
);

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    SETTLE,
    CHECK,
    LOCKED,
    FAILED
  } state_t;

  typedef enum logic [1:0] {
    FAILURE_LOW,
    FAILURE_HIGH,
    FAILURE_GAP,
    FAILURE_SEARCH
  } failure_t;

  state_t     state, state_next;
  failure_t   failure;
  logic [2:0] band_next;
  logic [7:0] count, count_next;
  logic [9:0] elapsed, elapsed_next;
  logic       retried, retried_next;
  logic       hold_previous;
  logic       lock, lock_next;
  logic       searching;
  logic [3:0] failed, failed_next;
  logic       false_lock_event, false_lock_next;
  logic       loss_event, loss_next;
  logic       attempt_failed;
  logic [2:0] start_band;
  logic       below_search;
  logic       unsettled;
  logic       flagged;
  logic       confirmed;

  assign start_band   = manual ? manual_band : 3'd4;
  assign below_search = rail_low || search_low;
  assign unsettled    = harmonic || rail_high;
  assign flagged      = harmonic || rail_low || rail_high;
  assign confirmed    = (elapsed == 10'(RELEASE_CYCLES));
  assign status       = {failed, searching, lock};
  assign events       = {loss_event, false_lock_event};

  always_comb begin
    state_next       = state;
    band_next        = band;
    count_next       = count;
    elapsed_next     = elapsed;
    retried_next     = retried;
    lock_next        = lock;
    failed_next      = failed;
    false_lock_next  = 1'b0;
    loss_next        = 1'b0;
    attempt_failed   = 1'b0;
    failure          = FAILURE_SEARCH;

    if (!enable) begin
      state_next  = IDLE;
      band_next   = start_band;
      lock_next   = 1'b0;
      failed_next = '0;

    // full search from the start band
    end else if (state == IDLE || restart || (hold_previous && !hold)) begin
      state_next   = PRESET;
      band_next    = start_band;
      count_next   = '0;
      retried_next = 1'b0;
      lock_next    = 1'b0;
      failed_next  = '0;

    // Hold freezes the search where it stands. A lock is still watched, so that the loss
    // flag records a drift, but the search only restarts when hold is left.
    end else if (hold) begin
      if (state == LOCKED) begin
        count_next = flagged ? count + 8'd1 : '0;
        if (flagged && count == 8'(LOSS_CYCLES - 1)) begin
          loss_next = lock;
          lock_next = 1'b0;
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
              attempt_failed = 1'b1;
              failure        = FAILURE_HIGH;
            end else begin
              attempt_failed = 1'b1;
              failure        = FAILURE_GAP;
            end
          end
        end

        // released, settling, checking and confirming
        SETTLE, CHECK, LOCKED: begin
          elapsed_next = confirmed ? elapsed : elapsed + 10'd1;
          count_next   = count + 8'd1;
          if (below_search && !confirmed) begin
            count_next = '0;
            lock_next  = 1'b0;
            if (manual || band == 3'd0) begin
              attempt_failed = 1'b1;
              failure        = FAILURE_LOW;
            end else begin
              state_next = PRESET;
              band_next  = band - 3'd1;
            end

          // loss of lock, which in the confirmation window is a failed attempt
          end else if (state == LOCKED) begin
            count_next = flagged ? count + 8'd1 : '0;
            if (elapsed == 10'(RELEASE_CYCLES - 1)) begin
              retried_next = 1'b0;
              failed_next  = '0;
            end
            if (flagged && count == 8'(LOSS_CYCLES - 1)) begin
              loss_next = 1'b1;
              lock_next = 1'b0;
              if (confirmed) begin
                state_next   = PRESET;
                band_next    = start_band;
                count_next   = '0;
                retried_next = 1'b0;
              end else begin
                attempt_failed = 1'b1;
              end
            end

          end else if ((state == CHECK && harmonic) || elapsed == 10'(RELEASE_CYCLES - 1)) begin
            false_lock_next = (state == CHECK && harmonic);
            attempt_failed  = 1'b1;
          end else if (unsettled) begin
            state_next = SETTLE;
            count_next = '0;
          end else if (state == SETTLE && count == 8'(QUIET_CYCLES - 1)) begin
            state_next = CHECK;
            count_next = '0;
          end else if (state == CHECK && count == 8'(CHECK_CYCLES - 1)) begin
            state_next   = LOCKED;
            count_next   = '0;
            elapsed_next = '0;
            lock_next    = 1'b1;
          end
        end

        // retry of a reported failure, which keeps its status bit until a lock is confirmed
        FAILED: begin
          elapsed_next = elapsed + 10'd1;
          if (elapsed == 10'(RETRY_CYCLES - 1)) begin
            state_next   = PRESET;
            band_next    = start_band;
            count_next   = '0;
            retried_next = 1'b1;
          end
        end

        default: ;
      endcase

      // A failed attempt restarts once from the start band and the second is reported.
      // FAIL_HIGH is reported at once, because the line is already too long at the start band.
      if (attempt_failed) begin
        count_next   = '0;
        elapsed_next = '0;
        lock_next    = 1'b0;
        if (retried || failure == FAILURE_HIGH) begin
          state_next  = FAILED;
          failed_next = 4'b0001 << failure;
        end else begin
          state_next   = PRESET;
          band_next    = start_band;
          retried_next = 1'b1;
        end
      end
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
      failed           <= '0;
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
      failed           <= failed_next;
      false_lock_event <= false_lock_next;
      loss_event       <= loss_next;
    end
  end

endmodule
