// Logic data path and checker testbench

`timescale 1ns / 1ps

module logic_stream_tb;

  logic clk250 = 1'b0;
  logic rst_n;

  always #2 clk250 = !clk250;

  logic [31:0] prdata;
  logic        pready, pslverr, clk125, req_valid, req_seq;
  logic [7:0]  d;
  logic [11:0] post;
  logic [3:0]  req_code;
  logic [15:0] far_hi = '0, far_lo = '0;
  logic        far_req_valid = 1'b0;
  logic [3:0]  far_req_code = '0;
  logic        far_req_seq = 1'b0;
  logic        far_rsp_valid;
  logic [15:0] far_rsp_count;
  logic [3:0]  far_rsp_code;
  logic        far_rsp_seq;

  raistep_logic dut (
    .clk250_i (clk250), .rst_ni (rst_n),
    .psel_i (1'b0), .penable_i (1'b0), .pwrite_i (1'b0), .paddr_i (8'h00), .pwdata_i (32'h0),
    .prdata_o (prdata), .pready_o (pready), .pslverr_o (pslverr), .clk125_o (clk125),
    .d_o (d), .post_o (post),
    .req_valid_o (req_valid), .req_code_o (req_code), .req_seq_o (req_seq),
    .rsp_valid_i (1'b0), .rsp_count_i (16'h0), .rsp_code_i (4'h0), .rsp_seq_i (1'b0),
    .far_hi_i (far_hi), .far_lo_i (far_lo),
    .far_req_valid_i (far_req_valid), .far_req_code_i (far_req_code), .far_req_seq_i (far_req_seq),
    .far_rsp_valid_o (far_rsp_valid), .far_rsp_count_o (far_rsp_count),
    .far_rsp_code_o (far_rsp_code), .far_rsp_seq_o (far_rsp_seq)
  );

  // Sample each byte while ck250 is high and loop it back, with faults
  logic [7:0]  first_byte = '0;
  logic        second_byte = 1'b0;
  logic [15:0] flip_hi = '0, flip_lo = '0;
  logic        stuck = 1'b0;
  int          bytes = 0;

  always @(posedge clk250) begin
    if (rst_n === 1'b1) begin
      if (bytes < 64) $display("byte %0d", d);
      bytes++;
    end
    if (second_byte) begin
      far_hi <= stuck ? 16'h0 : {d, first_byte} ^ flip_hi;
      far_lo <= stuck ? 16'h0 : {d, first_byte} ^ flip_lo;
      flip_hi <= '0;
      flip_lo <= '0;
    end else begin
      first_byte <= d;
    end
    second_byte <= !second_byte;
  end

  task automatic window(input string name, input logic [15:0] hi, input logic [15:0] lo,
                        input bit stuck_at_zero);
    stuck = stuck_at_zero;
    repeat (4) @(negedge clk125);
    far_req_valid = 1'b1;
    far_req_code  = 4'd5;
    far_req_seq   = !far_req_seq;
    @(negedge clk125);
    far_req_valid = 1'b0;
    repeat (8) @(negedge clk125);
    flip_hi = hi;
    flip_lo = lo;
    wait (far_rsp_valid === 1'b1);
    @(negedge clk125);
    stuck = 1'b0;
    $display("count %s %0d code %0d seq %0d", name, far_rsp_count, far_rsp_code, far_rsp_seq);
    repeat (16) @(negedge clk125);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (8) @(negedge clk250);
    rst_n = 1'b1;
    repeat (200) @(negedge clk125);

    window("clean", 16'h0000, 16'h0000, 1'b0);
    window("low_slicer", 16'h0000, 16'h0100, 1'b0);
    window("high_slicer", 16'h0100, 16'h0000, 1'b0);
    window("stuck_at_zero", 16'h0000, 16'h0000, 1'b1);
    $finish;
  end

endmodule
