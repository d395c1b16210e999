// PRBS generator and checker testbench

`timescale 1ns / 1ps

module prbs_pattern_tb;

  localparam int Words = 48;
  localparam int Window = 1016;

  logic clk = 1'b0;
  logic rst_n;

  always #4 clk = !clk;

  logic [1:0]  pattern = 2'd0;
  logic [15:0] word, previous = '0;
  logic [15:0] hi, lo;
  logic [15:0] flip_hi = '0, flip_lo = '0;
  int          delay = 0;
  bit          dead = 1'b0;
  logic        req_valid = 1'b0;
  logic        req_seq = 1'b0;
  logic        rsp_valid, rsp_seq;
  logic [15:0] rsp_count;
  logic [3:0]  rsp_code;

  prbs_gen u_gen (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .pattern_i (pattern),
    .word_o    (word)
  );

  // Loop the words back, delayed by whole bits and with bits flipped
  logic [31:0] pair;
  assign pair = {word, previous} >> (16 - delay);
  assign hi = dead ? 16'h0 : pair[15:0] ^ flip_hi;
  assign lo = dead ? 16'h0 : pair[15:0] ^ flip_lo;

  always @(posedge clk) previous <= word;

  prbs_chk u_chk (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .hi_i        (hi),
    .lo_i        (lo),
    .window_i    (16'(Window)),
    .pattern_i   (pattern),
    .req_valid_i (req_valid),
    .req_code_i  (4'd5),
    .req_seq_i   (req_seq),
    .rsp_valid_o (rsp_valid),
    .rsp_count_o (rsp_count),
    .rsp_code_o  (rsp_code),
    .rsp_seq_o   (rsp_seq)
  );

  // Count one window, flipping one word's bits a few words in
  task automatic window(input string name, input logic [15:0] flips_hi, input logic [15:0] flips_lo,
                        input int slip);
    int waited;
    @(negedge clk);
    req_valid = 1'b1;
    req_seq   = !req_seq;
    @(negedge clk);
    req_valid = 1'b0;
    repeat (8) @(negedge clk);
    flip_hi = flips_hi;
    flip_lo = flips_lo;
    delay   = delay + slip;
    @(negedge clk);
    flip_hi = '0;
    flip_lo = '0;
    waited = 0;
    while (rsp_valid !== 1'b1 && waited < 1000) begin
      @(negedge clk);
      waited++;
    end
    $display("count %0d %s %0d repeats %0d locked %0d", pattern, name, rsp_count, u_chk.repeats_q,
             u_chk.locked_q);
    repeat (4) @(negedge clk);
  endtask

  task automatic wait_lock(input string name);
    int waited = 0;
    while (!u_chk.locked_q && waited < 200) begin
      @(negedge clk);
      waited++;
    end
    $display("lock %0d %s %0d", pattern, name, waited);
  endtask

  initial begin
    for (int p = 0; p < 3; p++) begin
      #1 rst_n = 1'b0;
      pattern = 2'd0;
      delay   = 0;
      dead    = 1'b0;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      repeat (2) @(negedge clk);

      // Change the pattern, then list its words from the first new one
      pattern = 2'((p + 1) % 3);
      repeat (2) @(negedge clk);
      pattern = 2'(p);
      @(posedge clk);
      @(posedge clk);
      for (int n = 0; n < Words; n++) begin
        @(negedge clk);
        $display("word %0d %0d %04h", p, n, word);
      end

      wait_lock("start");
      window("clean", 16'h0000, 16'h0000, 0);
      window("high_slicer", 16'h0100, 16'h0000, 0);
      window("low_slicer", 16'h0000, 16'h0010, 0);
      window("both_slicers", 16'h8001, 16'h8001, 0);
      window("slip", 16'h0000, 16'h0000, 3);
      window("after_slip", 16'h0000, 16'h0000, 0);
      dead = 1'b1;
      window("dead", 16'h0000, 16'h0000, 0);
      repeat (64) @(negedge clk);
      $display("lock %0d dead_line %0d", p, u_chk.locked_q);
      dead = 1'b0;
      wait_lock("revived");
    end
    $finish;
  end

endmodule
