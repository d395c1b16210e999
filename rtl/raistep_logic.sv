// Raistep logic top

module raistep_logic (
  input  logic        clk250_i,
  input  logic        rst_ni,

  // APB slave, clocked by clk125_o
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  output logic        clk125_o,

  // Transistor path
  output logic [7:0]  d_o,
  output logic [11:0] post_o,

  // Back channel, near end
  output logic        req_valid_o,
  output logic [3:0]  req_code_o,
  output logic        req_seq_o,
  input  logic        rsp_valid_i,
  input  logic [15:0] rsp_count_i,
  input  logic [3:0]  rsp_code_i,
  input  logic        rsp_seq_i,

  // Far-end checker
  input  logic [15:0] far_hi_i,
  input  logic [15:0] far_lo_i,
  input  logic        far_req_valid_i,
  input  logic [3:0]  far_req_code_i,
  input  logic        far_req_seq_i,
  output logic        far_rsp_valid_o,
  output logic [15:0] far_rsp_count_o,
  output logic [3:0]  far_rsp_code_o,
  output logic        far_rsp_seq_o
);

  logic rst250_n, rst125_n;
  logic clk125_q, clk125;

  // Release reset in each domain
  rst_sync u_rst250 (
    .clk_i  (clk250_i),
    .rst_ni (rst_ni),
    .rst_no (rst250_n)
  );

  // Divide clk250 by two
  always_ff @(posedge clk250_i or negedge rst250_n) begin
    if (!rst250_n) begin
      clk125_q <= 1'b0;
    end else begin
      clk125_q <= !clk125_q;
    end
  end

  assign clk125_o = clk125_q;

  // The clk125 registers are clocked through a buffer of their own, because
  // the flow's tree builder cannot root a generated clock on the divider's
  // output. The buffer is a kit cell so that synthesis keeps it.
`ifdef SYNTHESIS
  sg13g2_buf_4 u_clk125_root (
    .A (clk125_q),
    .X (clk125)
  );
`else
  assign clk125 = clk125_q;
`endif

  rst_sync u_rst125 (
    .clk_i  (clk125),
    .rst_ni (rst_ni),
    .rst_no (rst125_n)
  );

  // Registers
  logic        start, manual;
  logic [3:0]  manual_code;
  logic [15:0] window, settle, timeout;
  logic [1:0]  pattern;
  logic        busy, done, fail, timed_out, aborted;
  logic [3:0]  trained_code;
  logic [15:0] errors;

  regs u_regs (
    .clk_i         (clk125),
    .rst_ni        (rst125_n),
    .psel_i        (psel_i),
    .penable_i     (penable_i),
    .pwrite_i      (pwrite_i),
    .paddr_i       (paddr_i),
    .pwdata_i      (pwdata_i),
    .prdata_o      (prdata_o),
    .pready_o      (pready_o),
    .pslverr_o     (pslverr_o),
    .start_o       (start),
    .manual_o      (manual),
    .manual_code_o (manual_code),
    .window_o      (window),
    .settle_o      (settle),
    .timeout_o     (timeout),
    .pattern_o     (pattern),
    .busy_i        (busy),
    .done_i        (done),
    .fail_i        (fail),
    .timeout_i     (timed_out),
    .aborted_i     (aborted),
    .code_i        (trained_code),
    .errors_i      (errors)
  );

  // Data path
  logic [15:0] word;

  prbs_gen u_prbs_gen (
    .clk_i     (clk125),
    .rst_ni    (rst125_n),
    .pattern_i (pattern),
    .word_o    (word)
  );

  ser16to8 u_ser16to8 (
    .clk_i  (clk250_i),
    .rst_ni (rst250_n),
    .word_i (word),
    .d_o    (d_o)
  );

  // Training
  trainer u_trainer (
    .clk_i       (clk125),
    .rst_ni      (rst125_n),
    .start_i     (start),
    .manual_i    (manual),
    .settle_i    (settle),
    .timeout_i   (timeout),
    .req_valid_o (req_valid_o),
    .req_code_o  (req_code_o),
    .req_seq_o   (req_seq_o),
    .rsp_valid_i (rsp_valid_i),
    .rsp_count_i (rsp_count_i),
    .rsp_code_i  (rsp_code_i),
    .rsp_seq_i   (rsp_seq_i),
    .code_o      (trained_code),
    .busy_o      (busy),
    .done_o      (done),
    .fail_o      (fail),
    .timeout_o   (timed_out),
    .aborted_o   (aborted),
    .errors_o    (errors)
  );

  post_decoder u_post_decoder (
    .clk_i  (clk125),
    .rst_ni (rst125_n),
    .code_i (manual ? manual_code : trained_code),
    .post_o (post_o)
  );

  // Far-end checker
  prbs_chk u_prbs_chk (
    .clk_i       (clk125),
    .rst_ni      (rst125_n),
    .hi_i        (far_hi_i),
    .lo_i        (far_lo_i),
    .window_i    (window),
    .pattern_i   (pattern),
    .req_valid_i (far_req_valid_i),
    .req_code_i  (far_req_code_i),
    .req_seq_i   (far_req_seq_i),
    .rsp_valid_o (far_rsp_valid_o),
    .rsp_count_o (far_rsp_count_o),
    .rsp_code_o  (far_rsp_code_o),
    .rsp_seq_o   (far_rsp_seq_o)
  );

endmodule
