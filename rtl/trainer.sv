// Post-cursor tap trainer

module trainer (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        start_i,
  input  logic        manual_i,
  input  logic [15:0] settle_i,
  input  logic [15:0] timeout_i,

  // Back channel
  output logic        req_valid_o,
  output logic [3:0]  req_code_o,
  output logic        req_seq_o,
  input  logic        rsp_valid_i,
  input  logic [15:0] rsp_count_i,
  input  logic [3:0]  rsp_code_i,
  input  logic        rsp_seq_i,

  output logic [3:0]  code_o,
  output logic        busy_o,
  output logic        done_o,
  output logic        fail_o,
  output logic        timeout_o,
  output logic        aborted_o,
  output logic [15:0] errors_o
);

  localparam logic [3:0] MaxCode  = 4'd12;
  localparam logic [1:0] Attempts = 2'd3;

  typedef enum logic [1:0] {
    StIdle,
    StSettle,
    StWait,
    StPick
  } state_e;

  state_e      state_q, state_d;
  logic [3:0]  code_q, code_d;
  logic [3:0]  saved_code_q, saved_code_d;
  logic [15:0] timer_q, timer_d;
  logic [1:0]  attempt_q, attempt_d;
  logic        req_valid_q, req_valid_d;
  logic        seq_q, seq_d;
  logic [3:0]  run_first_q, run_first_d;
  logic        in_run_q, in_run_d;
  logic [3:0]  best_first_q, best_first_d;
  logic [3:0]  best_last_q, best_last_d;
  logic        found_q, found_d;
  logic        busy_q, busy_d;
  logic        done_q, done_d;
  logic        fail_q, fail_d;
  logic        timeout_q, timeout_d;
  logic        aborted_q, aborted_d;
  logic [15:0] errors_q, errors_d;

  logic       accept;
  logic       clean;
  logic [3:0] run_first;
  logic [4:0] best_sum;

  // Take only the reply to the outstanding request
  assign accept = (state_q == StWait) && rsp_valid_i &&
                  (rsp_code_i == code_q) && (rsp_seq_i == seq_q);
  assign clean  = (rsp_count_i == 16'h0000);

  assign run_first = in_run_q ? run_first_q : code_q;
  assign best_sum  = {1'b0, best_first_q} + {1'b0, best_last_q};

  always_comb begin
    state_d      = state_q;
    code_d       = code_q;
    saved_code_d = saved_code_q;
    timer_d      = timer_q;
    attempt_d    = attempt_q;
    req_valid_d  = 1'b0;
    seq_d        = seq_q;
    run_first_d  = run_first_q;
    in_run_d     = in_run_q;
    best_first_d = best_first_q;
    best_last_d  = best_last_q;
    found_d      = found_q;
    busy_d       = busy_q;
    done_d       = done_q;
    fail_d       = fail_q;
    timeout_d    = timeout_q;
    aborted_d    = aborted_q;
    errors_d     = errors_q;

    unique case (state_q)
      StIdle: begin
        if (start_i && !manual_i) begin
          state_d      = StSettle;
          code_d       = '0;
          saved_code_d = code_q;
          timer_d      = '0;
          in_run_d     = 1'b0;
          found_d      = 1'b0;
          busy_d       = 1'b1;
          done_d       = 1'b0;
          fail_d       = 1'b0;
          timeout_d    = 1'b0;
          aborted_d    = 1'b0;
        end
      end

      // Let the line settle at the new code, then ask for one window
      StSettle: begin
        if (timer_q >= settle_i) begin
          state_d     = StWait;
          timer_d     = '0;
          attempt_d   = 2'd1;
          req_valid_d = 1'b1;
          seq_d       = !seq_q;
        end else begin
          timer_d = timer_q + 16'd1;
        end
      end

      StWait: begin
        if (accept) begin
          errors_d = rsp_count_i;

          // Track the longest clean run, keeping the lowest on a tie
          if (clean) begin
            in_run_d    = 1'b1;
            run_first_d = run_first;
            if (!found_q || (code_q - run_first) > (best_last_q - best_first_q)) begin
              best_first_d = run_first;
              best_last_d  = code_q;
              found_d      = 1'b1;
            end
          end else begin
            in_run_d = 1'b0;
          end

          if (code_q == MaxCode) begin
            state_d = StPick;
          end else begin
            state_d = StSettle;
            code_d  = code_q + 4'd1;
            timer_d = '0;
          end
        end else if (timer_q >= timeout_i) begin
          // Ask again with the other sequence bit, so that a late reply to
          // the last request cannot be taken for this one
          if (attempt_q == Attempts) begin
            state_d   = StIdle;
            code_d    = '0;
            busy_d    = 1'b0;
            done_d    = 1'b1;
            timeout_d = 1'b1;
          end else begin
            timer_d     = '0;
            attempt_d   = attempt_q + 2'd1;
            req_valid_d = 1'b1;
            seq_d       = !seq_q;
          end
        end else begin
          timer_d = timer_q + 16'd1;
        end
      end

      // Centre on the longest clean run, or keep code 0
      StPick: begin
        state_d = StIdle;
        busy_d  = 1'b0;
        done_d  = 1'b1;
        if (found_q) begin
          code_d = best_sum[4:1];
        end else begin
          code_d = '0;
          fail_d = 1'b1;
        end
      end

      default: state_d = StIdle;
    endcase

    // Abort on manual mode, back to the code applied before start
    if (busy_q && manual_i) begin
      state_d     = StIdle;
      code_d      = saved_code_q;
      req_valid_d = 1'b0;
      busy_d      = 1'b0;
      done_d      = 1'b1;
      fail_d      = 1'b1;
      timeout_d   = 1'b0;
      aborted_d   = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StIdle;
      code_q       <= '0;
      saved_code_q <= '0;
      timer_q      <= '0;
      attempt_q    <= '0;
      req_valid_q  <= 1'b0;
      seq_q        <= 1'b0;
      run_first_q  <= '0;
      in_run_q     <= 1'b0;
      best_first_q <= '0;
      best_last_q  <= '0;
      found_q      <= 1'b0;
      busy_q       <= 1'b0;
      done_q       <= 1'b0;
      fail_q       <= 1'b0;
      timeout_q    <= 1'b0;
      aborted_q    <= 1'b0;
      errors_q     <= '0;
    end else begin
      state_q      <= state_d;
      code_q       <= code_d;
      saved_code_q <= saved_code_d;
      timer_q      <= timer_d;
      attempt_q    <= attempt_d;
      req_valid_q  <= req_valid_d;
      seq_q        <= seq_d;
      run_first_q  <= run_first_d;
      in_run_q     <= in_run_d;
      best_first_q <= best_first_d;
      best_last_q  <= best_last_d;
      found_q      <= found_d;
      busy_q       <= busy_d;
      done_q       <= done_d;
      fail_q       <= fail_d;
      timeout_q    <= timeout_d;
      aborted_q    <= aborted_d;
      errors_q     <= errors_d;
    end
  end

  assign req_valid_o = req_valid_q;
  assign req_code_o  = code_q;
  assign req_seq_o   = seq_q;
  assign code_o      = code_q;
  assign busy_o      = busy_q;
  assign done_o      = done_q;
  assign fail_o      = fail_q;
  assign timeout_o   = timeout_q;
  assign aborted_o   = aborted_q;
  assign errors_o    = errors_q;

endmodule
