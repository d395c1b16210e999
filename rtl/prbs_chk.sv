// PRBS7 checker

module prbs_chk (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] hi_i,
  input  logic [15:0] lo_i,
  input  logic [15:0] window_i,
  input  logic        req_valid_i,
  input  logic [3:0]  req_code_i,
  input  logic        req_seq_i,
  output logic        rsp_valid_o,
  output logic [15:0] rsp_count_o,
  output logic [3:0]  rsp_code_o,
  output logic        rsp_seq_o
);

  logic [6:0]  state_q, state_d;
  logic [15:0] error_bits;

  // Predict each bit from the seven received before it
  always_comb begin
    logic [6:0] state;
    logic       expected;
    state = state_q;
    for (int i = 0; i < 16; i++) begin
      expected      = state[6] ^ state[5];
      // An all-zero state is loss of lock, because a stream stuck at zero
      // would otherwise predict itself and count no errors.
      error_bits[i] = (state == 7'h00) || (hi_i[i] != expected) || (lo_i[i] != expected);
      state         = {state[5:0], hi_i[i]};
    end
    state_d = state;
  end

  // Mask the bits past the end of the window
  logic [15:0] remaining_q, remaining_d;
  logic [4:0]  taken;
  logic [15:0] counted_bits;
  logic [4:0]  word_errors;

  always_comb begin
    taken = (remaining_q > 16'd16) ? 5'd16 : remaining_q[4:0];
    for (int i = 0; i < 16; i++) begin
      counted_bits[i] = error_bits[i] && (i < taken);
    end
    word_errors = '0;
    for (int i = 0; i < 16; i++) begin
      word_errors = word_errors + {4'b0000, counted_bits[i]};
    end
  end

  // Count one window a request
  logic        active_q, active_d;
  logic [15:0] count_q, count_d;
  logic [16:0] count_sum;
  logic [3:0]  code_q, code_d;
  logic        seq_q, seq_d;
  logic        rsp_valid_q, rsp_valid_d;

  assign count_sum = {1'b0, count_q} + {12'h000, word_errors};

  always_comb begin
    active_d    = active_q;
    remaining_d = remaining_q;
    count_d     = count_q;
    code_d      = code_q;
    seq_d       = seq_q;
    rsp_valid_d = 1'b0;

    if (req_valid_i) begin
      active_d    = 1'b1;
      remaining_d = window_i;
      count_d     = '0;
      code_d      = req_code_i;
      seq_d       = req_seq_i;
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
      state_q     <= 7'h00;
      active_q    <= 1'b0;
      remaining_q <= '0;
      count_q     <= '0;
      code_q      <= '0;
      seq_q       <= 1'b0;
      rsp_valid_q <= 1'b0;
    end else begin
      state_q     <= state_d;
      active_q    <= active_d;
      remaining_q <= remaining_d;
      count_q     <= count_d;
      code_q      <= code_d;
      seq_q       <= seq_d;
      rsp_valid_q <= rsp_valid_d;
    end
  end

  assign rsp_valid_o = rsp_valid_q;
  assign rsp_count_o = count_q;
  assign rsp_code_o  = code_q;
  assign rsp_seq_o   = seq_q;

endmodule
