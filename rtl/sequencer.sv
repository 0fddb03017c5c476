`timescale 1ps/1ps

module sequencer (
  input  logic             clk_word,
  input  logic             rst_n,
  input  logic             manual,
  input  logic             idle,
  input  logic [7:0]       cal_word_a,
  input  logic [7:0]       cal_word_b,
  input  logic             cdr_settled,
  input  logic             lms_settled,
  input  logic             check_locked,
  input  logic [3:0][15:0] step_limits,
  output logic [3:0]       state,
  output logic             cal_en,
  output logic [14:0]      cal_sel,
  output logic             clocks_on,
  output logic             cdr_enable,
  output logic             lms_enable,
  output logic             check_clear,
  output logic             trim_we_a,
  output logic             trim_we_b,
  output logic [3:0]       trim_index,
  output logic [5:0]       trim_value_a,
  output logic [5:0]       trim_value_b,
  output logic             trial_a,
  output logic             trial_b,
  output logic [3:0]       trial_index,
  output logic [5:0]       trial_code_a,
  output logic [5:0]       trial_code_b,
  output logic [14:0]      trim_fail_a,
  output logic [14:0]      trim_fail_b,
  output logic [3:0]       step_timeouts
);

  localparam logic [3:0] RESET   = 4'd0;
  localparam logic [3:0] TRIM    = 4'd1;
  localparam logic [3:0] ACQUIRE = 4'd2;
  localparam logic [3:0] ADAPT   = 4'd3;
  localparam logic [3:0] LOCK    = 4'd4;
  localparam logic [3:0] RUN     = 4'd5;

  localparam int RESET_WORDS = 16;

  // A trial votes on the sixth word after its trim is applied. The trims and cal_sel have a
  // whole word to reach the comparators and nine clk_adc periods to settle, and the voted word
  // is two words through the capture path, so its first sample is taken 26 clk_adc periods
  // after the trial's edge against the 17 needed.
  localparam int TRIAL_WORDS = 6;

  function automatic logic majority(input logic [7:0] word);
    int count;
    count = 0;
    for (int j = 0; j < 8; j++) count += int'(word[j]);
    return count >= 5;
  endfunction

  logic [15:0] elapsed;
  logic [15:0] limit;
  logic        timed_out;

  assign limit = (state == TRIM)    ? step_limits[0]
               : (state == ACQUIRE) ? step_limits[1]
               : (state == ADAPT)   ? step_limits[2]
               : (state == LOCK)    ? step_limits[3]
               : '1;

  assign timed_out = elapsed >= limit;

  // wake: the lms waits for the cdr, within the acquire time-out
  logic        was_idle, waking;
  logic [15:0] wake_elapsed;

  // trim search
  logic [3:0]  index;
  logic [2:0]  bit_left;
  logic [2:0]  trial_wait;
  logic [5:0]  code_a, code_b;
  logic [1:0]  seen_a, seen_b;
  logic        starting, between, retry;
  logic        search_a, search_b;
  logic [14:0] pending;
  logic [14:0] stuck_high_a, stuck_high_b;

  logic [14:0] failing;
  logic [3:0]  next_index, first_index;
  logic        any_next;

  assign failing = trim_fail_a | trim_fail_b;

  always_comb begin
    next_index  = '0;
    first_index = '0;
    any_next    = 1'b0;
    for (int k = 14; k >= 0; k--) begin
      if (pending[k] && 4'(k) > index) begin
        next_index = 4'(k);
        any_next   = 1'b1;
      end
      if (failing[k]) first_index = 4'(k);
    end
  end

  logic [5:0] trial_bit, decided_a, decided_b;
  logic       high_a, high_b;
  logic [1:0] vote_a, vote_b;

  assign trial_bit = 6'd1 << bit_left;
  assign high_a    = majority(cal_word_a);
  assign high_b    = majority(cal_word_b);
  assign vote_a    = seen_a | (high_a ? 2'b10 : 2'b01);
  assign vote_b    = seen_b | (high_b ? 2'b10 : 2'b01);
  assign decided_a = high_a ? (code_a & ~trial_bit) : code_a;
  assign decided_b = high_b ? (code_b & ~trial_bit) : code_b;

  // a search cut short by the time-out ends where its votes pointed
  function automatic logic [5:0] cut_short(input logic [1:0] seen, input logic stuck_high,
                                           input logic again, input logic [5:0] code);
    if (seen == 2'b10 || (seen == 2'b00 && again && stuck_high))  return 6'd0;
    if (seen == 2'b01 || (seen == 2'b00 && again && !stuck_high)) return 6'd63;
    return code;
  endfunction

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      state         <= RESET;
      elapsed       <= '0;
      was_idle      <= 1'b0;
      waking        <= 1'b0;
      wake_elapsed  <= '0;
      index         <= '0;
      bit_left      <= '0;
      trial_wait    <= '0;
      code_a        <= '0;
      code_b        <= '0;
      seen_a        <= '0;
      seen_b        <= '0;
      starting      <= 1'b0;
      between       <= 1'b0;
      retry         <= 1'b0;
      search_a      <= 1'b0;
      search_b      <= 1'b0;
      pending       <= '0;
      stuck_high_a  <= '0;
      stuck_high_b  <= '0;
      check_clear   <= 1'b0;
      trim_we_a     <= 1'b0;
      trim_we_b     <= 1'b0;
      trim_index    <= '0;
      trim_value_a  <= '0;
      trim_value_b  <= '0;
      trim_fail_a   <= '0;
      trim_fail_b   <= '0;
      step_timeouts <= '0;
    end else begin
      trim_we_a   <= 1'b0;
      trim_we_b   <= 1'b0;
      check_clear <= 1'b0;
      was_idle    <= idle && !manual;

      if (manual) begin
        state    <= RESET;
        elapsed  <= '0;
        waking   <= 1'b0;
        starting <= 1'b0;
        between  <= 1'b0;
      end else if (idle) begin
        // time-outs pause; a trim trial in flight is lost and its search starts again
        if (state == TRIM && !between) starting <= 1'b1;
      end else begin
        elapsed <= elapsed + 16'd1;

        if (was_idle && state >= ADAPT) begin
          waking       <= 1'b1;
          wake_elapsed <= '0;
        end else if (waking) begin
          wake_elapsed <= wake_elapsed + 16'd1;
          if (cdr_settled || wake_elapsed >= step_limits[1]) waking <= 1'b0;
        end

        case (state)
          RESET:
            if (elapsed == 16'(RESET_WORDS - 1)) begin
              state         <= TRIM;
              elapsed       <= '0;
              trim_fail_a   <= '0;
              trim_fail_b   <= '0;
              step_timeouts <= '0;
              retry         <= 1'b0;
              pending       <= '1;
              index         <= '0;
              search_a      <= 1'b1;
              search_b      <= 1'b1;
              starting      <= 1'b1;
              between       <= 1'b0;
            end

          TRIM:
            if (timed_out) begin
              step_timeouts[0] <= 1'b1;
              state            <= ACQUIRE;
              elapsed          <= '0;
              starting         <= 1'b0;
              between          <= 1'b0;
              trim_we_a        <= search_a && !between && !starting;
              trim_we_b        <= search_b && !between && !starting;
              trim_index       <= index;
              trim_value_a     <= cut_short(seen_a, stuck_high_a[index], retry, code_a);
              trim_value_b     <= cut_short(seen_b, stuck_high_b[index], retry, code_b);
            end else if (between) begin
              // the pass is over; failed comparators are searched again until
              // the step times out
              between <= 1'b0;
              if (failing == '0) begin
                state   <= ACQUIRE;
                elapsed <= '0;
              end else begin
                retry    <= 1'b1;
                pending  <= failing;
                index    <= first_index;
                search_a <= trim_fail_a[first_index];
                search_b <= trim_fail_b[first_index];
                starting <= 1'b1;
              end
            end else if (starting) begin
              starting     <= 1'b0;
              bit_left     <= 3'd5;
              code_a       <= 6'd32;
              code_b       <= 6'd32;
              seen_a       <= '0;
              seen_b       <= '0;
              trial_wait   <= '0;
              trim_we_a    <= search_a;
              trim_we_b    <= search_b;
              trim_index   <= index;
              trim_value_a <= 6'd32;
              trim_value_b <= 6'd32;
            end else if (trial_wait != 3'(TRIAL_WORDS - 1)) begin
              trial_wait <= trial_wait + 3'd1;
            end else begin
              trial_wait   <= '0;
              seen_a       <= vote_a;
              seen_b       <= vote_b;
              trim_index   <= index;
              trim_we_a    <= search_a;
              trim_we_b    <= search_b;
              if (bit_left != 3'd0) begin
                bit_left     <= bit_left - 3'd1;
                code_a       <= decided_a | (trial_bit >> 1);
                code_b       <= decided_b | (trial_bit >> 1);
                trim_value_a <= decided_a | (trial_bit >> 1);
                trim_value_b <= decided_b | (trial_bit >> 1);
              end else begin
                // a search whose votes never changed ran into an end of the range
                trim_value_a <= decided_a;
                trim_value_b <= decided_b;
                if (search_a) begin
                  trim_fail_a[index]  <= vote_a != 2'b11;
                  stuck_high_a[index] <= vote_a == 2'b10;
                end
                if (search_b) begin
                  trim_fail_b[index]  <= vote_b != 2'b11;
                  stuck_high_b[index] <= vote_b == 2'b10;
                end
                if (any_next) begin
                  index    <= next_index;
                  search_a <= !retry || trim_fail_a[next_index];
                  search_b <= !retry || trim_fail_b[next_index];
                  starting <= 1'b1;
                end else begin
                  between <= 1'b1;
                end
              end
            end

          ACQUIRE:
            if (cdr_settled || timed_out) begin
              step_timeouts[1] <= !cdr_settled;
              state            <= ADAPT;
              elapsed          <= '0;
            end

          ADAPT:
            if (lms_settled || timed_out) begin
              step_timeouts[2] <= !lms_settled;
              state            <= LOCK;
              elapsed          <= '0;
              check_clear      <= 1'b1;
            end

          // the checker clears one word into the step, so its lock flag is read
          // from the third word on
          LOCK:
            if (elapsed >= 16'd2 && (check_locked || timed_out)) begin
              step_timeouts[3] <= !check_locked;
              state            <= RUN;
              elapsed          <= '0;
            end

          default:
            elapsed <= '0;
        endcase
      end
    end

  // the trial code reaches its comparator at the edge that starts the trial,
  // while the register file takes it one word later
  assign trial_a      = state == TRIM && search_a && !starting && !between;
  assign trial_b      = state == TRIM && search_b && !starting && !between;
  assign trial_index  = index;
  assign trial_code_a = code_a;
  assign trial_code_b = code_b;

  assign cal_en     = state == TRIM;
  assign cal_sel    = (state == TRIM) ? 15'(15'd1 << index) : '0;
  assign clocks_on  = state != RESET;
  assign cdr_enable = !manual && !idle && state >= ACQUIRE;
  assign lms_enable = !manual && !idle && !was_idle && !waking && state >= ADAPT;

endmodule
