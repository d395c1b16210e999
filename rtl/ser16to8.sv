// 16:8 serialiser

module ser16to8 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  d_o
);

  logic       low_q;
  logic [7:0] d_q, d_d;

  // low_q toggles on the falling edge from the reset of the clk250 divider,
  // so at each falling edge it equals clk125 and picks the low byte in the
  // first half of the clk125 cycle. It is kept apart from the divider so
  // that the divider drives clocks only.
  assign d_d = low_q ? word_i[7:0] : word_i[15:8];

  // The first mux rank of ser8 passes d[3:0] while ck250 is high and
  // latches d[7:4] as it falls, so the byte is launched on the falling
  // edge to hold it stable for the whole high half.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      low_q <= 1'b0;
      d_q   <= 8'h00;
    end else begin
      low_q <= !low_q;
      d_q   <= d_d;
    end
  end

  assign d_o = d_q;

endmodule
