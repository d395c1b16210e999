// Raistep logic reset testbench

`timescale 1ns / 1ps

module logic_reset_tb;

  // Cycles of clk250 checked, and those after release that may still be unknown
  localparam int Cycles = 2000;
  localparam int Grace = 8;

  localparam int OutputBits = 32 + 1 + 1 + 1 + 8 + 12 + 1 + 4 + 1 + 1 + 16 + 4 + 1;

  logic clk250 = 1'b0;
  logic rst_n;

  always #2 clk250 = !clk250;

  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        clk125;
  logic [7:0]  d;
  logic [11:0] post;
  logic        req_valid;
  logic [3:0]  req_code;
  logic        req_seq;
  logic        rsp_valid = 1'b0;
  logic [15:0] rsp_count = '0;
  logic [3:0]  rsp_code = '0;
  logic        rsp_seq = 1'b0;
  logic [15:0] far_hi = '0, far_lo = '0;
  logic        far_req_valid = 1'b0;
  logic [3:0]  far_req_code = '0;
  logic        far_req_seq = 1'b0;
  logic        far_rsp_valid;
  logic [15:0] far_rsp_count;
  logic [3:0]  far_rsp_code;
  logic        far_rsp_seq;

  raistep_logic dut (
    .clk250_i        (clk250),
    .rst_ni          (rst_n),
    .psel_i          (psel),
    .penable_i       (penable),
    .pwrite_i        (pwrite),
    .paddr_i         (paddr),
    .pwdata_i        (pwdata),
    .prdata_o        (prdata),
    .pready_o        (pready),
    .pslverr_o       (pslverr),
    .clk125_o        (clk125),
    .d_o             (d),
    .post_o          (post),
    .req_valid_o     (req_valid),
    .req_code_o      (req_code),
    .req_seq_o       (req_seq),
    .rsp_valid_i     (rsp_valid),
    .rsp_count_i     (rsp_count),
    .rsp_code_i      (rsp_code),
    .rsp_seq_i       (rsp_seq),
    .far_hi_i        (far_hi),
    .far_lo_i        (far_lo),
    .far_req_valid_i (far_req_valid),
    .far_req_code_i  (far_req_code),
    .far_req_seq_i   (far_req_seq),
    .far_rsp_valid_o (far_rsp_valid),
    .far_rsp_count_o (far_rsp_count),
    .far_rsp_code_o  (far_rsp_code),
    .far_rsp_seq_o   (far_rsp_seq)
  );

  wire [OutputBits-1:0] outputs = {prdata, pready, pslverr, clk125, d, post, req_valid, req_code,
                                   req_seq, far_rsp_valid, far_rsp_count, far_rsp_code,
                                   far_rsp_seq};

  // Loop the data path and the back channel back on themselves
  logic [7:0] first_byte = '0;
  logic       second_byte = 1'b0;

  always @(posedge clk250) begin
    if (second_byte) begin
      far_hi <= {d, first_byte};
      far_lo <= {d, first_byte};
    end else begin
      first_byte <= d;
    end
    second_byte <= !second_byte;
  end

  always @(negedge clk125) begin
    far_req_valid <= req_valid;
    far_req_code  <= req_code;
    far_req_seq   <= req_seq;
    rsp_valid     <= far_rsp_valid;
    rsp_count     <= far_rsp_count;
    rsp_code      <= far_rsp_code;
    rsp_seq       <= far_rsp_seq;
  end

  // Check every output bit on both clock edges
  logic [OutputBits-1:0] unknown = '0;
  int released = -1;
  int edges = 0;

  always @(clk250) begin
    edges++;
    if (released >= 0) released++;
    if (released > 2 * Grace) begin
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
      end
    end
  end

  task automatic apb_write(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk125);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = addr;
    pwdata  = data;
    @(negedge clk125);
    penable = 1'b1;
    @(negedge clk125);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] addr);
    @(negedge clk125);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = addr;
    @(negedge clk125);
    penable = 1'b1;
    @(negedge clk125);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  int count;

  initial begin
    // Assert reset from power-up, so every flop sees its falling edge
    #1 rst_n = 1'b0;
    repeat (8) @(negedge clk250);
    rst_n = 1'b1;
    released = 0;

    // Train on the looped path with short counts, then read every register
    apb_write(8'h08, 32'd64);
    apb_write(8'h0c, 32'd4);
    apb_write(8'h10, 32'd32);
    apb_write(8'h00, 32'h1);
    for (int address = 0; address < 'h24; address += 4) apb_read(8'(address));
    apb_write(8'h04, 32'd15);
    apb_write(8'h00, 32'h2);

    wait (edges >= 2 * Cycles);
    count = 0;
    for (int i = 0; i < OutputBits; i++) begin
      if (unknown[i]) count++;
    end
    $display("checked %0d clk250 cycles, %0d output bits, from %0d cycles after reset release",
             Cycles, OutputBits, Grace);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
