// Raistep logic testbench

`timescale 1ns / 1ps

module logic_tb;

  import "DPI-C" function int model_open(input string params, input real loss_db,
                                         input real noise_mv, input real rj_ps, input int seed);
  import "DPI-C" function int model_set_code(input int handle, input int code);
  import "DPI-C" function int model_send_byte(input int handle, input int byte_value);
  import "DPI-C" function int model_clean(input int handle, input int code, input int bits);
  import "DPI-C" function void model_close(input int handle);

  localparam logic [7:0] AddrControl    = 8'h00;
  localparam logic [7:0] AddrManualCode = 8'h04;
  localparam logic [7:0] AddrWindow     = 8'h08;
  localparam logic [7:0] AddrSettle     = 8'h0c;
  localparam logic [7:0] AddrTimeout    = 8'h10;
  localparam logic [7:0] AddrStatus     = 8'h14;
  localparam logic [7:0] AddrCode       = 8'h18;
  localparam logic [7:0] AddrErrors     = 8'h1c;

  localparam int Window  = 1016;
  localparam int Settle  = 64;
  localparam int Timeout = 512;

  // Back-channel latency in clk125 cycles (320 ns each way)
  localparam int Latency = 40;

  // Longest training, three time-outs at every code, with margin
  localparam int TrainingCycles = 13 * (Settle + 3 * (Timeout + 2)) * 2;

  localparam int LateCode = 6;

  typedef enum int {
    ChannelNormal,
    ChannelSilent,
    ChannelLate,
    ChannelDead
  } channel_e;

  typedef struct {
    int due;
    int code;
    int seq;
    int count;
    bit late;
  } message_t;

  // Clock and DUT
  logic clk250 = 1'b0;
  logic rst_n  = 1'b1;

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

  int failures = 0;
  int cases = 0;
  int handle = -1;
  int applied_code = -1;
  channel_e channel = ChannelNormal;
  bit model_error = 1'b0;
  bit post_error = 1'b0;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("  check failed: %s", what);
    end
  endfunction

  // Post lines must always be a thermometer code
  function automatic int post_code(input logic [11:0] lines);
    int code = 0;
    for (int i = 0; i < 12; i++) begin
      if (lines[i]) code++;
    end
    return (lines == 12'((1 << code) - 1)) ? code : -1;
  endfunction

  // Driver, channel and slicers
  logic [7:0]  first_hi, first_lo;
  logic [15:0] next_hi, next_lo;
  bit          second_byte = 1'b0;
  bit          word_ready = 1'b0;

  always @(posedge clk250) begin
    int code;
    int result;
    logic [7:0] hi, lo;

    code = post_code(post);
    if (code < 0) begin
      post_error = 1'b1;
    end else if (handle >= 0 && code != applied_code) begin
      if (model_set_code(handle, code) != 0) model_error = 1'b1;
      applied_code = code;
    end

    hi = '0;
    lo = '0;
    if (handle >= 0) begin
      result = model_send_byte(handle, int'(d));
      if (result < 0) begin
        model_error = 1'b1;
      end else if (channel != ChannelDead) begin
        hi = result[7:0];
        lo = result[15:8];
      end
    end

    if (second_byte) begin
      next_hi    = {hi, first_hi};
      next_lo    = {lo, first_lo};
      word_ready = 1'b1;
    end else begin
      first_hi = hi;
      first_lo = lo;
    end
    second_byte = !second_byte;
  end

  // Present each received word on the falling edge, clear of clk125
  always @(negedge clk250) begin
    if (word_ready) begin
      far_hi     <= next_hi;
      far_lo     <= next_lo;
      word_ready = 1'b0;
    end
  end

  // Back channel
  int       cycle = 0;
  message_t requests[$];
  message_t replies[$];
  message_t held;
  bit       holding = 1'b0;
  bit       late_sent = 1'b0;
  int       late_delivered = 0;
  int       late_accepted = 0;
  bit       late_presented = 1'b0;

  always @(negedge clk125) begin
    message_t message;
    cycle++;

    far_req_valid <= 1'b0;
    rsp_valid     <= 1'b0;
    late_presented = 1'b0;

    if (req_valid) begin
      message = '{due: cycle + Latency, code: int'(req_code), seq: int'(req_seq), count: 0,
                  late: 1'b0};
      requests.push_back(message);
      if (holding) begin
        held.due = cycle + Latency / 2;
        replies.push_back(held);
        holding = 1'b0;
      end
    end

    if (far_rsp_valid && channel != ChannelSilent) begin
      message = '{due: cycle + Latency, code: int'(far_rsp_code), seq: int'(far_rsp_seq),
                  count: int'(far_rsp_count), late: 1'b0};
      // Hold back the first reply at LateCode until the trainer has given up
      // on it and sent its next request
      if (channel == ChannelLate && !late_sent && message.code == LateCode) begin
        held      = message;
        held.late = 1'b1;
        holding   = 1'b1;
        late_sent = 1'b1;
      end else begin
        replies.push_back(message);
      end
    end

    if (requests.size() > 0 && requests[0].due <= cycle) begin
      message = requests.pop_front();
      far_req_valid <= 1'b1;
      far_req_code  <= 4'(message.code);
      far_req_seq   <= message.seq[0];
    end

    if (replies.size() > 0 && replies[0].due <= cycle) begin
      message = replies.pop_front();
      rsp_valid <= 1'b1;
      rsp_count <= 16'(message.count);
      rsp_code  <= 4'(message.code);
      rsp_seq   <= message.seq[0];
      late_presented = message.late;
    end
  end

  // Log what the trainer takes, half a clk125 cycle after each reply arrives
  always @(negedge clk250) begin
    if (!clk125 && rsp_valid) begin
      if (late_presented) begin
        late_delivered++;
        if (dut.u_trainer.accept) late_accepted++;
        $display("  late reply code %0d seq %0d arrived while waiting for code %0d seq %0d, %s",
                 rsp_code, rsp_seq, dut.u_trainer.code_q, dut.u_trainer.seq_q,
                 dut.u_trainer.accept ? "taken" : "dropped");
      end else if (dut.u_trainer.accept) begin
        $display("trace code %0d errors %0d", rsp_code, rsp_count);
      end
    end
  end

  // APB master on clk125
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
    data = prdata;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic reset_dut();
    @(negedge clk250);
    rst_n = 1'b0;
    requests.delete();
    replies.delete();
    holding   = 1'b0;
    late_sent = 1'b0;
    // Apply the code afresh, because each line keeps its own
    applied_code = -1;
    repeat (8) @(negedge clk250);
    rst_n = 1'b1;
    repeat (16) @(negedge clk250);
  endtask

  // Train once and return the status and code
  task automatic train(input int line, input channel_e mode, output logic [31:0] status,
                       output int code);
    logic [31:0] data;
    int waited;

    handle  = line;
    channel = mode;
    reset_dut();
    apb_write(AddrWindow, Window);
    apb_write(AddrSettle, Settle);
    apb_write(AddrTimeout, Timeout);
    apb_write(AddrControl, 32'h1);

    waited = 0;
    status = '0;
    while (waited < TrainingCycles) begin
      repeat (64) @(negedge clk125);
      waited += 64;
      apb_read(AddrStatus, status);
      if (!status[0]) break;
    end
    apb_read(AddrCode, data);
    code = int'(data);
    $display("  status busy %0d done %0d fail %0d timeout %0d, code %0d after %0d cycles",
             status[0], status[1], status[2], status[3], code, waited);
  endtask

  function automatic string verdict(input int failures_before);
    return (failures == failures_before) ? "PASS" : "FAIL";
  endfunction

  // Centre of the longest clean run of a plain sweep, or -1
  function automatic int sweep_centre(input int line);
    int first = -1, best_first = -1, best_last = -1;
    int clean;
    for (int code = 0; code <= 12; code++) begin
      clean = model_clean(line, code, Window);
      $display("  sweep code %0d clean %0d", code, clean);
      if (clean < 0) begin
        model_error = 1'b1;
        return -1;
      end
      if (clean == 1) begin
        if (first < 0) first = code;
        if (best_first < 0 || code - first > best_last - best_first) begin
          best_first = first;
          best_last  = code;
        end
      end else begin
        first = -1;
      end
    end
    return (best_first < 0) ? -1 : (best_first + best_last) / 2;
  endfunction

  // Register addresses, reset values and test patterns
  logic [7:0]  addresses6[8] = '{AddrControl, AddrManualCode, AddrWindow, AddrSettle,
                                 AddrTimeout, AddrStatus, AddrCode, AddrErrors};
  logic [31:0] resets6[8]    = '{0, 0, Window, Settle, Timeout, 0, 0, 0};
  logic [7:0]  writable6[5]  = '{AddrControl, AddrManualCode, AddrWindow, AddrSettle,
                                 AddrTimeout};
  logic [31:0] values6[5]    = '{32'h2, 32'h9, 32'ha5a5, 32'h5a5a, 32'h0f0f};

  // Manual codes, their read-back and post lines
  int          values7[4]   = '{15, 31, 12, 7};
  int          expected7[4] = '{12, 12, 12, 7};
  logic [11:0] posts7[4]    = '{12'hfff, 12'hfff, 12'hfff, 12'h07f};

  string params;
  string mode;
  real   loss_db = 14.0;
  real   lossy_db = 40.0;
  // Training assumes 3 mV rms at the far-end slicers and 1 ps rms of clock jitter. Codes with
  // less than about 3 sigma beyond the 20 mV slicers then fail, so the trainer centres on margin.
  real   noise_mv = 3.0;
  real   rj_ps = 1.0;
  int    seed = 1;
  int    line14 = -1;
  int    line40 = -1;

  initial begin
    logic [31:0] status;
    int code;
    string outcome;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("mode=%s", mode)) mode = "cases";
    void'($value$plusargs("loss=%f", loss_db));
    void'($value$plusargs("lossy=%f", lossy_db));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("rj_ps=%f", rj_ps));
    void'($value$plusargs("seed=%d", seed));
    if (mode != "cases" && mode != "train") $fatal(1, "unknown +mode=%s", mode);

    // Train once with noise and jitter
    if (mode == "train") begin
      line14 = model_open(params, loss_db, noise_mv, rj_ps, seed);
      if (line14 < 0) $fatal(1, "model_open failed on %s", params);
      $display("training on the %0.1f dB line, noise %0.2f mV, jitter %0.2f ps rms, seed %0d",
               loss_db, noise_mv, rj_ps, seed);
      train(line14, ChannelNormal, status, code);
      if (model_error) $fatal(1, "the model returned an error");
      outcome = "busy";
      if (status[1]) outcome = "done";
      if (status[2]) outcome = "fail";
      if (status[3]) outcome = "timeout";
      $display("trained_code = %0d", code);
      $display("training = %s", outcome);
      model_close(line14);
      $finish;
    end else begin
      run_cases();
      $finish;
    end
  end

  task automatic run_cases();
    logic [31:0] status, data;
    int code, expected, failures_before;

    // Open both lines without noise, so the sweep and the trainer agree
    line14 = model_open(params, loss_db, 0.0, 0.0, seed);
    line40 = model_open(params, lossy_db, 0.0, 0.0, seed);
    if (line14 < 0 || line40 < 0) $fatal(1, "model_open failed on %s", params);

    // Case 1
    $display("case 1: training on the %0.1f dB line", loss_db);
    failures_before = failures;
    cases++;
    expected = sweep_centre(line14);
    $display("  centre of the longest clean run of the sweep: %0d", expected);
    check(expected >= 0, "the sweep has no clean code");
    train(line14, ChannelNormal, status, code);
    check(status[1] && !status[2] && !status[3], "training did not end done without fail");
    check(code == expected, $sformatf("trained code %0d, sweep centre %0d", code, expected));
    check(post_code(post) == code, "post lines do not show the trained code");
    $display("case 1 %s", verdict(failures_before));

    // Case 2
    $display("case 2: training on the %0.1f dB line", lossy_db);
    failures_before = failures;
    cases++;
    train(line40, ChannelNormal, status, code);
    check(status[2] && !status[3], "fail not flagged");
    check(code == 0 && post == 12'h000, "code is not 0");
    $display("case 2 %s", verdict(failures_before));

    // Case 3
    $display("case 3: silent back channel");
    failures_before = failures;
    cases++;
    train(line14, ChannelSilent, status, code);
    check(status[3] && !status[0], "timeout not flagged");
    check(code == 0, "code is not 0");
    $display("case 3 %s", verdict(failures_before));

    // Case 4
    $display("case 4: late reply at code %0d", LateCode);
    failures_before = failures;
    cases++;
    late_delivered = 0;
    late_accepted = 0;
    train(line14, ChannelLate, status, code);
    check(late_delivered == 1, "the late reply never reached the trainer");
    check(late_accepted == 0, "the late reply was taken");
    check(status[1] && !status[2] && !status[3], "training did not end done without fail");
    check(code == expected, $sformatf("trained code %0d, sweep centre %0d", code, expected));
    $display("case 4 %s", verdict(failures_before));

    // Case 5
    $display("case 5: dead forward path");
    failures_before = failures;
    cases++;
    train(line14, ChannelDead, status, code);
    check(status[2] && !status[3], "fail not flagged");
    check(code == 0 && post == 12'h000, "code is not 0");
    $display("case 5 %s", verdict(failures_before));

    // Case 6
    $display("case 6: register reset values and read-back");
    failures_before = failures;
    cases++;
    handle  = line14;
    channel = ChannelNormal;
    reset_dut();
    foreach (addresses6[i]) begin
      apb_read(addresses6[i], data);
      $display("  reset 0x%02h = 0x%08h", addresses6[i], data);
      check(data == resets6[i], $sformatf("reset value at 0x%02h", addresses6[i]));
    end
    check(pready && !pslverr, "pready low or pslverr high");
    foreach (writable6[i]) begin
      apb_write(writable6[i], values6[i]);
      apb_read(writable6[i], data);
      $display("  wrote 0x%02h = 0x%08h, read 0x%08h", writable6[i], values6[i], data);
      check(data == values6[i], $sformatf("read-back at 0x%02h", writable6[i]));
    end
    $display("case 6 %s", verdict(failures_before));

    // Case 7
    $display("case 7: manual code above 12");
    failures_before = failures;
    cases++;
    reset_dut();
    apb_write(AddrControl, 32'h2);
    foreach (values7[i]) begin
      apb_write(AddrManualCode, values7[i]);
      apb_read(AddrManualCode, data);
      repeat (4) @(negedge clk125);
      $display("  wrote %0d, read %0d, post 0x%03h", values7[i], data, post);
      check(data == expected7[i], $sformatf("manual code %0d read back %0d", values7[i], data));
      check(post == posts7[i], $sformatf("manual code %0d gave post 0x%03h", values7[i], post));
    end
    $display("case 7 %s", verdict(failures_before));

    // Summary
    if (model_error) begin
      failures++;
      $display("  check failed: the model returned an error");
    end
    if (post_error) begin
      failures++;
      $display("  check failed: post lines left the thermometer code");
    end
    model_close(line14);
    model_close(line40);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
  endtask

endmodule
