// PRBS checker

module prbs_chk (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] hi_i,
  input  logic [15:0] lo_i,
  input  logic [15:0] window_i,
  input  logic [1:0]  pattern_i,
  input  logic        req_valid_i,
  input  logic [3:0]  req_code_i,
  input  logic        req_seq_i,
  output logic        rsp_valid_o,
  output logic [15:0] rsp_count_o,
  output logic [3:0]  rsp_code_o,
  output logic        rsp_seq_o
);

  localparam logic [1:0] Prbs15 = 2'd1;
  localparam logic [1:0] Prbs31 = 2'd2;

  localparam logic [6:0]  LockRun    = 7'd64;
  localparam logic [4:0]  LossRun    = 5'd16;
  localparam logic [16:0] MinBlock   = 17'd64;
  localparam logic [1:0]  MaxRepeats = 2'd3;

  // x^7 + x^6 + 1, x^15 + x^14 + 1 or x^31 + x^28 + 1
  function automatic logic feedback(input logic [30:0] state, input logic [1:0] pattern);
    unique case (pattern)
      Prbs15:  return state[14] ^ state[13];
      Prbs31:  return state[30] ^ state[27];
      default: return state[6] ^ state[5];
    endcase
  endfunction

  // An all-zero state predicts zeros forever, so a dead line must never lock
  function automatic logic live(input logic [30:0] state, input logic [1:0] pattern);
    unique case (pattern)
      Prbs15:  return |state[14:0];
      Prbs31:  return |state;
      default: return |state[6:0];
    endcase
  endfunction

  // Length of the run of ones that ends at bit 15
  function automatic logic [4:0] trailing_ones(input logic [15:0] bits);
    logic [4:0] count;
    logic       open;
    count = '0;
    open  = 1'b1;
    for (int i = 15; i >= 0; i--) begin
      open  = open && bits[i];
      count = count + {4'b0000, open};
    end
    return count;
  endfunction

  // Length of the run of ones that starts at bit 0
  function automatic logic [4:0] leading_ones(input logic [15:0] bits);
    logic [4:0] count;
    logic       open;
    count = '0;
    open  = 1'b1;
    for (int i = 0; i < 16; i++) begin
      open  = open && bits[i];
      count = count + {4'b0000, open};
    end
    return count;
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) begin
      count = count + {4'b0000, bits[i]};
    end
    return count;
  endfunction

  logic [30:0] state_q, state_d;
  logic [1:0]  pattern_q;
  logic        locked_q, locked_d;
  logic [6:0]  good_run_q, good_run_d;
  logic [4:0]  bad_run_q, bad_run_d;
  logic [15:0] match, wrong;

  // Predict each bit from the received bits while hunting, from the reference once locked
  always_comb begin
    logic [30:0] state;
    logic        expected;
    state = state_q;
    for (int i = 0; i < 16; i++) begin
      expected = feedback(state, pattern_q);
      match[i] = (hi_i[i] == expected) && (lo_i[i] == expected);
      state    = {state[29:0], locked_q ? expected : hi_i[i]};
    end
    state_d = state;
  end

  // Count every bit as an error while unlocked
  assign wrong = locked_q ? ~match : 16'hffff;

  // Quarter-window monitor, in blocks of the window's length
  logic [16:0] block_length;
  logic [16:0] block_bits_q, block_bits_d;
  logic [16:0] block_errors_q, block_errors_d;
  logic [16:0] block_sum;
  logic [4:0]  word_wrong;

  assign block_length = ({1'b0, window_i} < MinBlock) ? MinBlock : {1'b0, window_i};
  assign word_wrong   = ones(wrong);
  assign block_sum    = block_errors_q + {12'h000, word_wrong};

  // Lock and loss of lock
  logic [7:0] good_sum;
  logic [5:0] bad_sum;
  logic       gain, loss, lock_change;

  always_comb begin
    good_sum = {1'b0, good_run_q} + 8'd16;
    bad_sum  = {1'b0, bad_run_q} + {1'b0, leading_ones(wrong)};

    good_run_d = (&match) ? ((good_sum > {1'b0, LockRun}) ? LockRun : good_sum[6:0])
                          : {2'b00, trailing_ones(match)};
    bad_run_d  = (&wrong) ? LossRun : trailing_ones(wrong);

    gain = !locked_q && (good_run_d >= LockRun) && live(state_d, pattern_q);
    loss = locked_q && ((bad_sum >= {1'b0, LossRun}) || (block_sum >= (block_length >> 2)));

    locked_d = locked_q;
    if (gain) locked_d = 1'b1;
    if (loss) locked_d = 1'b0;
    lock_change = gain || loss;

    block_bits_d   = block_bits_q + 17'd16;
    block_errors_d = block_sum;
    if (!locked_d || lock_change || req_valid_i || (block_bits_d >= block_length)) begin
      block_bits_d   = '0;
      block_errors_d = '0;
    end
    if (!locked_d) begin
      good_run_d = loss ? '0 : good_run_d;
      bad_run_d  = '0;
    end else if (gain) begin
      bad_run_d = '0;
    end
  end

  // Mask the bits past the end of the window
  logic [15:0] remaining_q, remaining_d;
  logic [4:0]  taken;
  logic [15:0] counted_bits;
  logic [4:0]  word_errors;

  always_comb begin
    taken = (remaining_q > 16'd16) ? 5'd16 : remaining_q[4:0];
    for (int i = 0; i < 16; i++) begin
      counted_bits[i] = wrong[i] && (i < taken);
    end
    word_errors = ones(counted_bits);
  end

  // Count one window a request, again from the start after a lock change
  logic        active_q, active_d;
  logic [15:0] count_q, count_d;
  logic [16:0] count_sum;
  logic [1:0]  repeats_q, repeats_d;
  logic [3:0]  code_q, code_d;
  logic        seq_q, seq_d;
  logic        rsp_valid_q, rsp_valid_d;

  assign count_sum = {1'b0, count_q} + {12'h000, word_errors};

  always_comb begin
    active_d    = active_q;
    remaining_d = remaining_q;
    count_d     = count_q;
    repeats_d   = repeats_q;
    code_d      = code_q;
    seq_d       = seq_q;
    rsp_valid_d = 1'b0;

    if (req_valid_i) begin
      active_d    = 1'b1;
      remaining_d = window_i;
      count_d     = '0;
      repeats_d   = '0;
      code_d      = req_code_i;
      seq_d       = req_seq_i;
    end else if (active_q && lock_change && repeats_q != MaxRepeats) begin
      remaining_d = window_i;
      count_d     = '0;
      repeats_d   = repeats_q + 2'd1;
    end else if (active_q) begin
      count_d     = count_sum[16] ? 16'hffff : count_sum[15:0];
      remaining_d = remaining_q - {11'h000, taken};
      if (remaining_q <= 16'd16) begin
        active_d    = 1'b0;
        rsp_valid_d = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= '0;
      pattern_q      <= '0;
      locked_q       <= 1'b0;
      good_run_q     <= '0;
      bad_run_q      <= '0;
      block_bits_q   <= '0;
      block_errors_q <= '0;
      active_q       <= 1'b0;
      remaining_q    <= '0;
      count_q        <= '0;
      repeats_q      <= '0;
      code_q         <= '0;
      seq_q          <= 1'b0;
      rsp_valid_q    <= 1'b0;
    end else begin
      state_q        <= state_d;
      pattern_q      <= pattern_i;
      // A new pattern is hunted for from scratch
      locked_q       <= locked_d && (pattern_i == pattern_q);
      good_run_q     <= (pattern_i == pattern_q) ? good_run_d : '0;
      bad_run_q      <= bad_run_d;
      block_bits_q   <= block_bits_d;
      block_errors_q <= block_errors_d;
      active_q       <= active_d;
      remaining_q    <= remaining_d;
      count_q        <= count_d;
      repeats_q      <= repeats_d;
      code_q         <= code_d;
      seq_q          <= seq_d;
      rsp_valid_q    <= rsp_valid_d;
    end
  end

  assign rsp_valid_o = rsp_valid_q;
  assign rsp_count_o = count_q;
  assign rsp_code_o  = code_q;
  assign rsp_seq_o   = seq_q;

endmodule
