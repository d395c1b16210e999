// PRBS generator

module prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [1:0]  pattern_i,
  output logic [15:0] word_o
);

  localparam logic [1:0] Prbs15 = 2'd1;
  localparam logic [1:0] Prbs31 = 2'd2;

  logic [30:0] state_q, state_d;
  logic [1:0]  pattern_q;
  logic [15:0] word_q, word_d;

  // x^7 + x^6 + 1, x^15 + x^14 + 1 or x^31 + x^28 + 1
  function automatic logic feedback(input logic [30:0] state, input logic [1:0] pattern);
    unique case (pattern)
      Prbs15:  return state[14] ^ state[13];
      Prbs31:  return state[30] ^ state[27];
      default: return state[6] ^ state[5];
    endcase
  endfunction

  // Step sixteen times, first bit in bit 0
  always_comb begin
    logic [30:0] state;
    logic        bit_new;
    state = state_q;
    for (int i = 0; i < 16; i++) begin
      bit_new   = feedback(state, pattern_q);
      word_d[i] = bit_new;
      state     = {state[29:0], bit_new};
    end
    state_d = state;
  end

  // A new pattern starts again from the all-ones state
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= '1;
      pattern_q <= '0;
      word_q    <= 16'h0000;
    end else if (pattern_i != pattern_q) begin
      state_q   <= '1;
      pattern_q <= pattern_i;
      word_q    <= word_d;
    end else begin
      state_q   <= state_d;
      word_q    <= word_d;
    end
  end

  assign word_o = word_q;

endmodule
