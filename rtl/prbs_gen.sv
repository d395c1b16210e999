// PRBS7 generator

module prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  output logic [15:0] word_o
);

  logic [6:0]  state_q, state_d;
  logic [15:0] word_q, word_d;

  // Step x^7 + x^6 + 1 sixteen times, first bit in bit 0
  always_comb begin
    logic [6:0] state;
    logic       bit_new;
    state = state_q;
    for (int i = 0; i < 16; i++) begin
      bit_new   = state[6] ^ state[5];
      word_d[i] = bit_new;
      state     = {state[5:0], bit_new};
    end
    state_d = state;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 7'h7f;
      word_q  <= 16'h0000;
    end else begin
      state_q <= state_d;
      word_q  <= word_d;
    end
  end

  assign word_o = word_q;

endmodule
