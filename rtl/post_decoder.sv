// Post code to thermometer

module post_decoder (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [3:0]  code_i,
  output logic [11:0] post_o
);

  logic [11:0] post_q, post_d;

  always_comb begin
    for (int i = 0; i < 12; i++) begin
      post_d[i] = (code_i > 4'(i));
    end
  end

  // Register the lines, because the combiner takes them as static levels
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      post_q <= '0;
    end else begin
      post_q <= post_d;
    end
  end

  assign post_o = post_q;

endmodule
