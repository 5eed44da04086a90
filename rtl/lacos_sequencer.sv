// Start-up sequencer with the band search, inner check, lock detection and loss of lock.
module lacos_sequencer
  import lacos_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          start,          // CTRL.start, one cycle
  input  logic                          above,          // synchronised window readings
  input  logic                          below,
  input  logic                          above_inner,
  input  logic                          below_inner,
  input  logic                          no_ref,         // synchronised watchdog flag
  output logic                          window_start,
  output logic [TIMER_BITS-1:0]         window_cycles,
  input  logic                          window_done,
  input  logic signed [POSITION_BITS:0] window_error,
  output logic [4:0]                    band,
  output logic                          preset,
  output logic                          pump_en,
  output logic                          lock,
  output logic                          cal_done,
  output logic                          cal_fail,
  output logic                          lost_lock       // one cycle at each loss of lock
);

  typedef enum logic [3:0] {
    PRESET,
    TRIAL,
    MEASURE,
    HOLD,
    RELEASE,
    SETTLE,
    INNER,
    MOVE,
    DETECT,
    LOCKED,
    FAIL
  } state_t;

  state_t state;
  logic [TIMER_BITS-1:0] timer;          // waits within a state
  logic [TIMER_BITS-1:0] hold;           // preset hold, counts down while preset is asserted
  logic [2:0] search_bit;                // bit under trial, 5 during the neighbour check
  logic neighbour;                       // the centre code is measured first, then one neighbour
  logic [4:0] centre, best_band;
  logic [POSITION_BITS:0] best_distance;
  logic [1:0] moves;
  logic move_up;                         // towards the faster codes
  logic [6:0] votes_above, votes_below;
  logic [4:0] windows;
  logic [1:0] good;
  logic outside;                         // outer pair read outside during this window
  logic locked_before;

  // WINDOW RESULT
  logic [POSITION_BITS:0] distance;
  logic fast, keep, settled;
  logic [4:0] decided, chosen;

  assign distance = window_error < 0 ? -window_error : window_error;

  // The bank lowers the frequency as the code rises, so a fast count keeps the bit under trial.
  assign fast = window_error > 0;
  assign decided = fast ? band : band & ~(5'd1 << search_bit);

  // Ties keep the code measured first, which is the centre.
  assign keep = !neighbour || distance < best_distance;
  assign chosen = keep ? band : best_band;

  assign settled = distance <= (POSITION_BITS+1)'(LOCK_TOLERANCE) && !outside && !above && !below;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= PRESET;
      band <= 5'(BAND_START);
      preset <= 1'b1;
      pump_en <= 1'b0;
      lock <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      lost_lock <= 1'b0;
      window_start <= 1'b0;
      window_cycles <= '0;
      timer <= '0;
      hold <= TIMER_BITS'(PRESET_HOLD_CYCLES);
      search_bit <= 3'd4;
      neighbour <= 1'b0;
      centre <= '0;
      best_band <= '0;
      best_distance <= '0;
      moves <= '0;
      move_up <= 1'b0;
      votes_above <= '0;
      votes_below <= '0;
      windows <= '0;
      good <= '0;
      outside <= 1'b0;
      locked_before <= 1'b0;
    end else begin
      window_start <= 1'b0;
      lost_lock <= 1'b0;
      if (preset && hold != '0) hold <= hold - 1'b1;
      if (timer != '0) timer <= timer - 1'b1;

      if (start) state <= PRESET;
      else
        case (state)
          PRESET: begin
            band <= 5'(BAND_START);
            preset <= 1'b1;
            pump_en <= 1'b0;
            lock <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            hold <= TIMER_BITS'(PRESET_HOLD_CYCLES);
            moves <= '0;
            search_bit <= 3'd4;
            locked_before <= 1'b0;
            timer <= TIMER_BITS'(BAND_SETTLE_CYCLES);
            state <= TRIAL;
          end

          TRIAL:
            if (timer == '0) begin
              window_start <= 1'b1;
              if (search_bit == 3'd5) window_cycles <= TIMER_BITS'(NEIGHBOUR_WINDOW_CYCLES);
              else if (search_bit >= 3'd2) window_cycles <= TIMER_BITS'(COARSE_WINDOW_CYCLES);
              else window_cycles <= TIMER_BITS'(FINE_WINDOW_CYCLES);
              state <= MEASURE;
            end

          // Successive approximation, then the centre code and one neighbour
          MEASURE:
            if (window_done) begin
              timer <= TIMER_BITS'(BAND_SETTLE_CYCLES);
              state <= TRIAL;
              if (search_bit != 3'd5) begin
                if (search_bit == 3'd0) begin
                  centre <= decided;
                  band <= decided;
                  search_bit <= 3'd5;
                  neighbour <= 1'b0;
                end else begin
                  band <= decided | (5'd1 << (search_bit - 1'b1));
                  search_bit <= search_bit - 1'b1;
                end
              end else begin
                best_band <= chosen;
                if (keep) best_distance <= distance;
                // Only the neighbour on the side of the centre's error can be nearer the target
                if (!neighbour && fast && centre != 5'd31) begin
                  band <= centre + 1'b1;
                  neighbour <= 1'b1;
                end else if (!neighbour && window_error < 0 && centre != 5'd0) begin
                  band <= centre - 1'b1;
                  neighbour <= 1'b1;
                end else begin
                  band <= chosen;
                  state <= HOLD;
                end
              end
            end

          // Band frozen; release preset once it has held long enough, then enable the pump
          HOLD:
            if (hold == '0) begin
              preset <= 1'b0;
              timer <= TIMER_BITS'(RELEASE_GAP_CYCLES);
              state <= RELEASE;
            end

          RELEASE:
            if (timer == '0) begin
              pump_en <= 1'b1;
              timer <= TIMER_BITS'(LOOP_SETTLE_CYCLES);
              state <= SETTLE;
            end

          SETTLE:
            if (timer == '0) begin
              votes_above <= '0;
              votes_below <= '0;
              timer <= TIMER_BITS'(INNER_CHECK_CYCLES);
              state <= INNER;
            end

          // Majority of the inner pair over the check
          INNER:
            if (timer != '0) begin
              votes_above <= votes_above + 7'(above_inner);
              votes_below <= votes_below + 7'(below_inner);
            end else if (votes_above > 7'(INNER_CHECK_CYCLES / 2) || votes_below > 7'(INNER_CHECK_CYCLES / 2)) begin
              move_up <= votes_above > 7'(INNER_CHECK_CYCLES / 2);
              pump_en <= 1'b0;
              if (moves == 2'(MOVE_LIMIT) ||
                  (votes_above > 7'(INNER_CHECK_CYCLES / 2) && band == 5'd0) ||
                  (votes_above <= 7'(INNER_CHECK_CYCLES / 2) && band == 5'd31))
                state <= FAIL;
              else
                state <= MOVE;
            end else begin
              cal_done <= 1'b1;
              windows <= '0;
              good <= '0;
              outside <= 1'b0;
              window_start <= 1'b1;
              window_cycles <= TIMER_BITS'(LOCK_WINDOW_CYCLES);
              state <= DETECT;
            end

          MOVE: begin
            preset <= 1'b1;
            hold <= TIMER_BITS'(PRESET_HOLD_CYCLES);
            band <= move_up ? band - 1'b1 : band + 1'b1;
            moves <= moves + 1'b1;
            state <= HOLD;
          end

          DETECT: begin
            if (above || below) outside <= 1'b1;
            if (window_done) begin
              outside <= 1'b0;
              window_start <= 1'b1;
              window_cycles <= TIMER_BITS'(LOCK_WINDOW_CYCLES);
              if (windows != 5'd31) windows <= windows + 1'b1;
              if (settled && good == 2'(LOCK_WINDOWS - 1)) begin
                lock <= 1'b1;
                locked_before <= 1'b1;
                state <= LOCKED;
              end else if (!locked_before && windows == 5'(LOCK_TIMEOUT_WINDOWS - 1)) begin
                pump_en <= 1'b0;
                state <= FAIL;
              end else begin
                good <= settled ? good + 1'b1 : 2'd0;
              end
            end
          end

          LOCKED:
            if (above || below || no_ref || (window_done && distance > (POSITION_BITS+1)'(LOSS_TOLERANCE))) begin
              lock <= 1'b0;
              lost_lock <= 1'b1;
              good <= '0;
              outside <= 1'b0;
              window_start <= 1'b1;
              window_cycles <= TIMER_BITS'(LOCK_WINDOW_CYCLES);
              state <= DETECT;
            end else if (window_done) begin
              window_start <= 1'b1;
              window_cycles <= TIMER_BITS'(LOCK_WINDOW_CYCLES);
            end

          FAIL: begin
            cal_fail <= 1'b1;
            pump_en <= 1'b0;
            preset <= 1'b1;
            lock <= 1'b0;
          end

          default: state <= PRESET;
        endcase
    end

endmodule
