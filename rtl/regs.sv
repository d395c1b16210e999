// APB register block

module regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  // APB slave
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  // Trainer control and status
  output logic        start_o,
  output logic        manual_o,
  output logic [3:0]  manual_code_o,
  output logic [15:0] window_o,
  output logic [15:0] settle_o,
  output logic [15:0] timeout_o,
  output logic [1:0]  pattern_o,
  input  logic        busy_i,
  input  logic        done_i,
  input  logic        fail_i,
  input  logic        timeout_i,
  input  logic        aborted_i,
  input  logic [3:0]  code_i,
  input  logic [15:0] errors_i
);

  localparam logic [7:0] AddrControl    = 8'h00;
  localparam logic [7:0] AddrManualCode = 8'h04;
  localparam logic [7:0] AddrWindow     = 8'h08;
  localparam logic [7:0] AddrSettle     = 8'h0c;
  localparam logic [7:0] AddrTimeout    = 8'h10;
  localparam logic [7:0] AddrStatus     = 8'h14;
  localparam logic [7:0] AddrCode       = 8'h18;
  localparam logic [7:0] AddrErrors     = 8'h1c;
  localparam logic [7:0] AddrPattern    = 8'h20;

  localparam logic [3:0] MaxCode    = 4'd12;
  localparam logic [1:0] MaxPattern = 2'd2;

  logic        write_en, read_en;
  logic        start_q, start_d;
  logic        manual_q, manual_d;
  logic [3:0]  manual_code_q, manual_code_d;
  logic [15:0] window_q, window_d;
  logic [15:0] settle_q, settle_d;
  logic [15:0] timeout_q, timeout_d;
  logic [1:0]  pattern_q, pattern_d;
  logic        refused_q, refused_d;
  logic [31:0] prdata_q, prdata_d;
  logic        pslverr_q, pslverr_d;
  logic        mapped, sweeping;

  assign write_en = psel_i && penable_i && pwrite_i;
  assign read_en  = psel_i && !penable_i && !pwrite_i;

  // A start registered last cycle counts as busy, because the trainer sees it one cycle later
  assign sweeping = busy_i || start_q;

  assign mapped = (paddr_i == AddrControl) || (paddr_i == AddrManualCode) ||
                  (paddr_i == AddrWindow) || (paddr_i == AddrSettle) ||
                  (paddr_i == AddrTimeout) || (paddr_i == AddrStatus) ||
                  (paddr_i == AddrCode) || (paddr_i == AddrErrors) ||
                  (paddr_i == AddrPattern);

  // Write, clamping codes above 12
  // A start or a pattern written while the trainer sweeps, or a start with manual set, is
  // refused and flagged rather than dropped silently. A new pattern mid-sweep would split a
  // clean run with the bad bits of one window.
  always_comb begin
    start_d       = 1'b0;
    manual_d      = manual_q;
    manual_code_d = manual_code_q;
    window_d      = window_q;
    settle_d      = settle_q;
    timeout_d     = timeout_q;
    pattern_d     = pattern_q;
    refused_d     = refused_q;

    if (write_en) begin
      unique case (paddr_i)
        AddrControl: begin
          manual_d = pwdata_i[1];
          if (pwdata_i[0]) begin
            if (sweeping || pwdata_i[1]) begin
              refused_d = 1'b1;
            end else begin
              start_d   = 1'b1;
              refused_d = 1'b0;
            end
          end
        end
        AddrManualCode: manual_code_d = (pwdata_i > 32'(MaxCode)) ? MaxCode : pwdata_i[3:0];
        AddrWindow:     window_d      = pwdata_i[15:0];
        AddrSettle:     settle_d      = pwdata_i[15:0];
        AddrTimeout:    timeout_d     = pwdata_i[15:0];
        AddrPattern: begin
          if (sweeping || pwdata_i > 32'(MaxPattern)) begin
            refused_d = 1'b1;
          end else begin
            pattern_d = pwdata_i[1:0];
          end
        end
        default: ;
      endcase
    end
  end

  // Read in the setup phase, so data is held through the access phase
  always_comb begin
    prdata_d  = prdata_q;
    pslverr_d = 1'b0;
    if (psel_i && !penable_i) begin
      pslverr_d = !mapped;
    end
    if (read_en) begin
      unique case (paddr_i)
        AddrControl:    prdata_d = {30'h0, manual_q, 1'b0};
        AddrManualCode: prdata_d = {28'h0, manual_code_q};
        AddrWindow:     prdata_d = {16'h0, window_q};
        AddrSettle:     prdata_d = {16'h0, settle_q};
        AddrTimeout:    prdata_d = {16'h0, timeout_q};
        AddrStatus:     prdata_d = {26'h0, aborted_i, refused_q, timeout_i, fail_i, done_i, busy_i};
        AddrCode:       prdata_d = {28'h0, code_i};
        AddrErrors:     prdata_d = {16'h0, errors_i};
        AddrPattern:    prdata_d = {30'h0, pattern_q};
        default:        prdata_d = 32'h0;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q       <= 1'b0;
      manual_q      <= 1'b0;
      manual_code_q <= 4'd0;
      window_q      <= 16'd1016;
      settle_q      <= 16'd64;
      timeout_q     <= 16'd512;
      pattern_q     <= '0;
      refused_q     <= 1'b0;
      prdata_q      <= 32'h0;
      pslverr_q     <= 1'b0;
    end else begin
      start_q       <= start_d;
      manual_q      <= manual_d;
      manual_code_q <= manual_code_d;
      window_q      <= window_d;
      settle_q      <= settle_d;
      timeout_q     <= timeout_d;
      pattern_q     <= pattern_d;
      refused_q     <= refused_d;
      prdata_q      <= prdata_d;
      pslverr_q     <= pslverr_d;
    end
  end

  assign prdata_o      = prdata_q;
  assign pready_o      = 1'b1;
  assign pslverr_o     = pslverr_q;
  assign start_o       = start_q;
  assign manual_o      = manual_q;
  assign manual_code_o = manual_code_q;
  assign window_o      = window_q;
  assign settle_o      = settle_q;
  assign timeout_o     = timeout_q;
  assign pattern_o     = pattern_q;

endmodule
