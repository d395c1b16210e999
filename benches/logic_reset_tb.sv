// Raistep logic reset testbench

`timescale 1ns / 1ps

module logic_reset_tb;

  // Cycles of clk250 that reset is held, and that the logic runs after the last release
  localparam int HoldCycles = 8;
  localparam int RunCycles = 2000;

  // Limits of the waits for the sweep, in clk125 cycles and status reads
  localparam int SweepCode = 5;
  localparam int SweepCycles = 4000;
  localparam int DoneReads = 400;

  localparam int OutputBits = 32 + 1 + 1 + 1 + 8 + 12 + 1 + 4 + 1 + 1 + 16 + 4 + 1;

  localparam logic [7:0] AddrControl    = 8'h00;
  localparam logic [7:0] AddrManualCode = 8'h04;
  localparam logic [7:0] AddrWindow     = 8'h08;
  localparam logic [7:0] AddrSettle     = 8'h0c;
  localparam logic [7:0] AddrTimeout    = 8'h10;
  localparam logic [7:0] AddrStatus     = 8'h14;
  localparam logic [7:0] AddrCode       = 8'h18;
  localparam logic [7:0] AddrPattern    = 8'h20;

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

  // Reset values, in the order of outputs (pready_o is the only one set)
  localparam logic [OutputBits-1:0] ResetValue = {32'h0, 1'b1, 1'b0, 1'b0, 8'h00, 12'h000, 1'b0,
                                                  4'h0, 1'b0, 1'b0, 16'h0000, 4'h0, 1'b0};

  // Loop the data path and the back channel back on themselves
  // A falling clk250 edge sees the byte launched one edge before, which is the low byte
  // while clk125 is low and the high byte while it is high.
  logic [7:0] low_byte = '0;

  always @(negedge clk250) begin
    if (clk125) begin
      far_hi <= {d, low_byte};
      far_lo <= {d, low_byte};
    end else begin
      low_byte <= d;
    end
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

  // Check every output bit on both clock edges from the first assertion
  logic [OutputBits-1:0] unknown = '0;
  logic [OutputBits-1:0] off_reset = '0;
  logic checking = 1'b0;
  logic holding = 1'b0;
  int held_edges = 0;
  int running_edges = 0;

  always @(clk250) begin
    if (checking) begin
      if (holding) held_edges++;
      else running_edges++;
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        else if (holding && outputs[i] !== ResetValue[i]) off_reset[i] = 1'b1;
      end
    end
  end

  // Assert and release reset away from the clock edges
  task automatic assert_reset(input string reason);
    rst_n    = 1'b0;
    holding  = 1'b1;
    checking = 1'b1;
    $display("reset asserted at %0t ps: %s", $time, reason);
  endtask

  task automatic release_reset();
    repeat (HoldCycles) @(posedge clk250);
    @(negedge clk250);
    #1;
    rst_n   = 1'b1;
    holding = 1'b0;
    $display("reset released at %0t ps", $time);
  endtask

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

  task automatic apb_read(input logic [7:0] addr, output logic [31:0] data);
    @(negedge clk125);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = addr;
    @(negedge clk125);
    penable = 1'b1;
    @(negedge clk125);
    data    = prdata;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  // Leave without figures, so that the run fails
  task automatic give_up(input string reason);
    $display("error: %s", reason);
    $finish;
  endtask

  logic [31:0] data;
  int count;

  initial begin
    // Assert reset from power-up, so every flop sees its falling edge
    #1 assert_reset("power-up");
    release_reset();

    // Sweep PRBS15 on the looped path with short counts
    apb_write(AddrWindow, 32'd64);
    apb_write(AddrSettle, 32'd4);
    apb_write(AddrTimeout, 32'd32);
    apb_write(AddrPattern, 32'd1);
    apb_write(AddrControl, 32'h1);

    // Reset once the sweep has reached SweepCode
    count = 0;
    while (!(req_valid === 1'b1 && req_code === 4'(SweepCode))) begin
      @(posedge clk125);
      if (++count > SweepCycles) give_up($sformatf("the sweep did not reach code %0d", SweepCode));
    end
    apb_read(AddrStatus, data);
    if (data[0] !== 1'b1) give_up($sformatf("the trainer is not busy at code %0d (status 0x%0h)",
                                            SweepCode, data));
    @(posedge clk250);
    #1 assert_reset($sformatf("trainer busy, sweep at code %0d", SweepCode));
    release_reset();

    // Train PRBS7 to the end, read every register and set a manual code
    apb_write(AddrWindow, 32'd64);
    apb_write(AddrSettle, 32'd4);
    apb_write(AddrTimeout, 32'd32);
    apb_write(AddrControl, 32'h1);
    count = 0;
    do begin
      apb_read(AddrStatus, data);
      if (++count > DoneReads) give_up("the second sweep did not finish");
    end while (data[1] !== 1'b1);
    $display("second sweep done, status 0x%0h", data);
    apb_read(AddrCode, data);
    $display("trained code %0d", data);
    for (int address = 0; address < 'h24; address += 4) apb_read(8'(address), data);
    apb_write(AddrManualCode, 32'd15);
    apb_write(AddrControl, 32'h2);

    // Reset while clk125_o is high
    @(posedge clk125);
    #1;
    if (clk125 !== 1'b1) give_up("clk125_o is not high");
    assert_reset("clk125_o high, manual code applied");
    release_reset();

    repeat (RunCycles) @(posedge clk250);
    $display("checked %0d output bits at %0d clk250 edges with reset held and %0d after release",
             OutputBits, held_edges, running_edges);
    count = 0;
    for (int i = 0; i < OutputBits; i++) begin
      if (unknown[i]) count++;
    end
    $display("unknown_outputs = %0d", count);
    count = 0;
    for (int i = 0; i < OutputBits; i++) begin
      if (off_reset[i]) count++;
    end
    $display("outputs_off_reset = %0d", count);
    $finish;
  end

endmodule
