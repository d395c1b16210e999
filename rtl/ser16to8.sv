// 16:8 serialiser

module ser16to8 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  d_o
);

  logic       low_q;
  logic [15:0] word_q;
  logic [7:0] d_q, d_d;

  // low_q toggles on the falling edge from the reset of the clk250 divider,
  // so it is low on the rising edge where clk125 falls. The word is taken on
  // that edge, a whole clk250 cycle after clk125 launched it, because the
  // clk125 registers sit behind the divider and a tree of their own.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= 16'h0000;
    end else if (!low_q) begin
      word_q <= word_i;
    end
  end

  // The first mux rank of ser8 passes d[3:0] while ck250 is high and
  // latches d[7:4] as it falls, so each byte is launched on the falling
  // edge to hold it stable for the whole high half: the low byte half a
  // cycle after the word is taken, the high byte one cycle later.
  assign d_d = low_q ? word_q[15:8] : word_q[7:0];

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
