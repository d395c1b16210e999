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
  localparam logic [7:0] AddrPattern    = 8'h20;

  localparam int StatusBusy    = 0;
  localparam int StatusDone    = 1;
  localparam int StatusFail    = 2;
  localparam int StatusTimeout = 3;
  localparam int StatusRefused = 4;
  localparam int StatusAborted = 5;

  localparam int Prbs7  = 0;
  localparam int Prbs15 = 1;
  localparam int Prbs31 = 2;

  localparam int Window  = 1016;
  localparam int Settle  = 64;
  localparam int Timeout = 512;

  // Back-channel latency in clk125 cycles (320 ns each way)
  localparam int Latency = 40;

  // Longest training, three time-outs at every code, with margin
  localparam int TrainingCycles = 13 * (Settle + 3 * (Timeout + 2)) * 2;

  localparam int LateCode = 6;

  // Reply count of a code that a script marks as not clean
  localparam int DirtyCount = 100;

  // Bits inserted into the received stream to move the checker's reference off its phase
  localparam int SlipBits = 5;

  typedef enum int {
    ChannelNormal,
    ChannelSilent,
    ChannelLate,
    ChannelDead,
    ChannelScripted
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
  // Received bits pass through a queue, so the bench can slip the stream by whole bits.
  logic [7:0]  first_hi, first_lo;
  logic [15:0] next_hi, next_lo;
  bit          second_byte = 1'b0;
  bit          word_ready = 1'b0;
  bit          received_hi[$];
  bit          received_lo[$];
  int          slip_request = 0;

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

    // Slip by inserting bits ahead of the new byte
    for (int i = 0; i < slip_request; i++) begin
      received_hi.push_back(1'b0);
      received_lo.push_back(1'b0);
    end
    slip_request = 0;
    for (int i = 0; i < 8; i++) begin
      received_hi.push_back(hi[i]);
      received_lo.push_back(lo[i]);
    end
    for (int i = 0; i < 8; i++) begin
      hi[i] = received_hi.pop_front();
      lo[i] = received_lo.pop_front();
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

  // Scripted far end: a reply per request from a fixed mask of clean codes
  bit       script_clean[13];
  int       wrong_code_at = -1;
  bit       wrong_code_sent = 1'b0;
  int       wrong_delivered = 0;
  int       wrong_accepted = 0;
  bit       wrong_presented = 1'b0;
  int       requests_seen = 0;

  always @(negedge clk125) begin
    message_t message;
    cycle++;

    far_req_valid <= 1'b0;
    rsp_valid     <= 1'b0;
    late_presented = 1'b0;
    wrong_presented = 1'b0;

    if (req_valid) begin
      requests_seen++;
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
      if (channel == ChannelScripted) begin
        // Answer at once, once with a wrong code where the script asks for it
        message.due   = cycle + Latency;
        message.count = script_clean[message.code] ? 0 : DirtyCount;
        if (message.code == wrong_code_at && !wrong_code_sent) begin
          message.code    = (message.code + 1) % 13;
          message.count   = 0;
          message.late    = 1'b1;
          wrong_code_sent = 1'b1;
        end
        replies.push_back(message);
      end else begin
        far_req_valid <= 1'b1;
        far_req_code  <= 4'(message.code);
        far_req_seq   <= message.seq[0];
      end
    end

    if (replies.size() > 0 && replies[0].due <= cycle) begin
      message = replies.pop_front();
      rsp_valid <= 1'b1;
      rsp_count <= 16'(message.count);
      rsp_code  <= 4'(message.code);
      rsp_seq   <= message.seq[0];
      if (channel == ChannelScripted) begin
        wrong_presented = message.late;
      end else begin
        late_presented = message.late;
      end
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
      end else if (wrong_presented) begin
        wrong_delivered++;
        if (dut.u_trainer.accept) wrong_accepted++;
        $display("  reply with code %0d seq %0d arrived while waiting for code %0d seq %0d, %s",
                 rsp_code, rsp_seq, dut.u_trainer.code_q, dut.u_trainer.seq_q,
                 dut.u_trainer.accept ? "taken" : "dropped");
      end else if (dut.u_trainer.accept) begin
        $display("trace code %0d errors %0d", rsp_code, rsp_count);
      end
    end
  end

  // APB master on clk125
  bit last_pslverr = 1'b0;

  task automatic apb_write(input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk125);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = addr;
    pwdata  = data;
    @(negedge clk125);
    penable = 1'b1;
    last_pslverr = pslverr;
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
    last_pslverr = pslverr;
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
    wrong_code_sent = 1'b0;
    // Apply the code afresh, because each line keeps its own
    applied_code = -1;
    repeat (8) @(negedge clk250);
    rst_n = 1'b1;
    repeat (16) @(negedge clk250);
  endtask

  task automatic configure(input int pattern);
    apb_write(AddrWindow, Window);
    apb_write(AddrSettle, Settle);
    apb_write(AddrTimeout, Timeout);
    apb_write(AddrPattern, pattern);
  endtask

  // Poll status until busy clears, and return the status and code
  task automatic wait_done(output logic [31:0] status, output int code);
    logic [31:0] data;
    int waited;

    waited = 0;
    status = '0;
    while (waited < TrainingCycles) begin
      repeat (64) @(negedge clk125);
      waited += 64;
      apb_read(AddrStatus, status);
      if (!status[StatusBusy]) break;
    end
    apb_read(AddrCode, data);
    code = int'(data);
    $display("  status busy %0d done %0d fail %0d timeout %0d refused %0d aborted %0d, code %0d after %0d cycles",
             status[StatusBusy], status[StatusDone], status[StatusFail], status[StatusTimeout],
             status[StatusRefused], status[StatusAborted], code, waited);
  endtask

  // Train once from reset and return the status and code
  task automatic train(input int line, input channel_e mode, input int pattern,
                       output logic [31:0] status, output int code);
    handle  = line;
    channel = mode;
    reset_dut();
    configure(pattern);
    apb_write(AddrControl, 32'h1);
    wait_done(status, code);
  endtask

  // Wait for the sweep to reach a code, at most one whole training
  task automatic wait_for_code(input int code);
    int waited = 0;
    while (!(dut.u_trainer.busy_q && int'(dut.u_trainer.code_q) == code) && waited < TrainingCycles) begin
      @(negedge clk125);
      waited++;
    end
    check(waited < TrainingCycles, $sformatf("the sweep never reached code %0d", code));
  endtask

  // Wait for the checker to open a window, at most one time-out
  task automatic wait_for_window();
    int waited = 0;
    while (!dut.u_prbs_chk.active_q && waited < 3 * Timeout) begin
      @(negedge clk125);
      waited++;
    end
    check(waited < 3 * Timeout, "the checker opened no window");
  endtask

  function automatic bit done_clean(input logic [31:0] status);
    return status[StatusDone] && !status[StatusFail] && !status[StatusTimeout] && !status[StatusAborted];
  endfunction

  function automatic string verdict(input int failures_before);
    return (failures == failures_before) ? "PASS" : "FAIL";
  endfunction

  // Centre of the longest clean run, the lowest run on a tie, or -1
  function automatic int mask_centre(input bit clean[13]);
    int first = -1, best_first = -1, best_last = -1;
    for (int code = 0; code <= 12; code++) begin
      if (clean[code]) begin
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

  // Centre of the longest clean run of a plain sweep, or -1
  function automatic int sweep_centre(input int line);
    bit clean[13];
    int result;
    for (int code = 0; code <= 12; code++) begin
      result = model_clean(line, code, Window);
      $display("  sweep code %0d clean %0d", code, result);
      if (result < 0) begin
        model_error = 1'b1;
        return -1;
      end
      clean[code] = (result == 1);
    end
    return mask_centre(clean);
  endfunction

  // Train against a scripted far end, clean where the mask is set
  task automatic scripted_case(input string name, input string mask_text);
    logic [31:0] status;
    int code, expected, failures_before;

    $display("case %0d: scripted back channel, %s, clean codes %s", cases + 1, name, mask_text);
    failures_before = failures;
    cases++;
    foreach (script_clean[i]) script_clean[i] = 1'b0;
    for (int i = 0; i < mask_text.len(); i++) begin
      if (mask_text[i] == "1") script_clean[i] = 1'b1;
    end
    expected = mask_centre(script_clean);
    train(line14, ChannelScripted, Prbs7, status, code);
    if (expected < 0) begin
      check(status[StatusDone] && status[StatusFail] && code == 0, "no clean code, but no fail with code 0");
    end else begin
      check(done_clean(status), "training did not end done without fail");
      check(code == expected, $sformatf("trained code %0d, centre of the script %0d", code, expected));
      check(post_code(post) == code, "post lines do not show the trained code");
    end
    $display("case %0d %s", cases, verdict(failures_before));
  endtask

  // Register addresses, reset values and test patterns
  logic [7:0]  addresses6[9] = '{AddrControl, AddrManualCode, AddrWindow, AddrSettle,
                                 AddrTimeout, AddrStatus, AddrCode, AddrErrors, AddrPattern};
  logic [31:0] resets6[9]    = '{0, 0, Window, Settle, Timeout, 0, 0, 0, Prbs7};
  logic [7:0]  writable6[6]  = '{AddrControl, AddrManualCode, AddrWindow, AddrSettle,
                                 AddrTimeout, AddrPattern};
  logic [31:0] values6[6]    = '{32'h2, 32'h9, 32'ha5a5, 32'h5a5a, 32'h0f0f, Prbs31};

  // Manual codes, their read-back and post lines
  logic [31:0] values7[8]   = '{13, 16, 32'h105, 32'hffffffff, 15, 31, 12, 7};
  int          expected7[8] = '{12, 12, 12, 12, 12, 12, 12, 7};
  logic [11:0] posts7[8]    = '{12'hfff, 12'hfff, 12'hfff, 12'hfff, 12'hfff, 12'hfff, 12'hfff,
                                12'h07f};

  // Unmapped addresses and the next one above the map
  logic [7:0]  unmapped[5] = '{8'h24, 8'h02, 8'h40, 8'h80, 8'hfc};

  string params;
  string mode;
  real   loss_db = 14.0;
  real   lossy_db = 40.0;
  // Training assumes 3 mV rms at the far-end slicers and 1 ps rms of clock jitter. Codes with
  // less than about 3 sigma beyond the 20 mV slicers then fail, so the trainer centres on margin.
  real   noise_mv = 3.0;
  real   rj_ps = 1.0;
  int    seed = 1;
  int    pattern = Prbs7;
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
    void'($value$plusargs("pattern=%d", pattern));
    if (mode != "cases" && mode != "train") $fatal(1, "unknown +mode=%s", mode);
    if (pattern < Prbs7 || pattern > Prbs31) $fatal(1, "unknown +pattern=%0d", pattern);

    // Train once with noise and jitter
    if (mode == "train") begin
      line14 = model_open(params, loss_db, noise_mv, rj_ps, seed);
      if (line14 < 0) $fatal(1, "model_open failed on %s", params);
      $display("training on the %0.1f dB line, noise %0.2f mV, jitter %0.2f ps rms, seed %0d",
               loss_db, noise_mv, rj_ps, seed);
      $display("pattern %s", pattern_name(pattern));
      train(line14, ChannelNormal, pattern, status, code);
      if (model_error) $fatal(1, "the model returned an error");
      outcome = "busy";
      if (status[StatusDone]) outcome = "done";
      if (status[StatusFail]) outcome = "fail";
      if (status[StatusTimeout]) outcome = "timeout";
      $display("trained_code = %0d", code);
      $display("training = %s", outcome);
      model_close(line14);
      $finish;
    end else begin
      run_cases();
      $finish;
    end
  end

  function automatic string pattern_name(input int value);
    case (value)
      Prbs15:  return "PRBS15";
      Prbs31:  return "PRBS31";
      default: return "PRBS7";
    endcase
  endfunction

  // Count the checker's losses of lock
  int  lock_losses = 0;
  bit  locked_before = 1'b0;

  always @(posedge clk125) begin
    if (locked_before && !dut.u_prbs_chk.locked_q) lock_losses++;
    locked_before = dut.u_prbs_chk.locked_q;
  end

  task automatic run_cases();
    logic [31:0] status, data;
    int code, expected, centre14, reference, failures_before, requests_before, trained;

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
    centre14 = expected;
    train(line14, ChannelNormal, Prbs7, status, code);
    check(done_clean(status), "training did not end done without fail");
    check(code == expected, $sformatf("trained code %0d, sweep centre %0d", code, expected));
    check(post_code(post) == code, "post lines do not show the trained code");
    $display("case 1 %s", verdict(failures_before));

    // Case 2
    $display("case 2: training on the %0.1f dB line", lossy_db);
    failures_before = failures;
    cases++;
    train(line40, ChannelNormal, Prbs7, status, code);
    check(status[StatusFail] && !status[StatusTimeout], "fail not flagged");
    check(code == 0 && post == 12'h000, "code is not 0");
    $display("case 2 %s", verdict(failures_before));

    // Case 3
    $display("case 3: silent back channel");
    failures_before = failures;
    cases++;
    train(line14, ChannelSilent, Prbs7, status, code);
    check(status[StatusTimeout] && !status[StatusBusy], "timeout not flagged");
    check(code == 0, "code is not 0");
    $display("case 3 %s", verdict(failures_before));

    // Case 4
    $display("case 4: late reply at code %0d", LateCode);
    failures_before = failures;
    cases++;
    late_delivered = 0;
    late_accepted = 0;
    train(line14, ChannelLate, Prbs7, status, code);
    check(late_delivered == 1, "the late reply never reached the trainer");
    check(late_accepted == 0, "the late reply was taken");
    check(done_clean(status), "training did not end done without fail");
    check(code == expected, $sformatf("trained code %0d, sweep centre %0d", code, expected));
    $display("case 4 %s", verdict(failures_before));

    // Case 5
    $display("case 5: dead forward path");
    failures_before = failures;
    cases++;
    train(line14, ChannelDead, Prbs7, status, code);
    check(status[StatusFail] && !status[StatusTimeout], "fail not flagged");
    check(code == 0 && post == 12'h000, "code is not 0");
    check(!dut.u_prbs_chk.locked_q, "the checker locked on a dead line");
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
      check(!last_pslverr, $sformatf("pslverr on a read of 0x%02h", addresses6[i]));
    end
    check(pready, "pready low");
    foreach (writable6[i]) begin
      apb_write(writable6[i], values6[i]);
      check(!last_pslverr, $sformatf("pslverr on a write of 0x%02h", writable6[i]));
      apb_read(writable6[i], data);
      $display("  wrote 0x%02h = 0x%08h, read 0x%08h", writable6[i], values6[i], data);
      check(data == values6[i], $sformatf("read-back at 0x%02h", writable6[i]));
    end
    apb_write(AddrPattern, 3);
    apb_read(AddrPattern, data);
    $display("  wrote 0x%02h = 0x00000003, read 0x%08h", AddrPattern, data);
    check(data == Prbs31, "pattern 3 was taken");
    apb_read(AddrStatus, data);
    check(data[StatusRefused], "pattern 3 was not flagged as refused");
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
      $display("  wrote 0x%08h, read %0d, post 0x%03h", values7[i], data, post);
      check(data == expected7[i], $sformatf("manual code 0x%08h read back %0d", values7[i], data));
      check(post == posts7[i], $sformatf("manual code 0x%08h gave post 0x%03h", values7[i], post));
    end
    $display("case 7 %s", verdict(failures_before));

    // Cases 8 to 11
    scripted_case("two clean runs of equal length", "0011100111000");
    scripted_case("a clean run broken by one code", "0111101111110");
    scripted_case("a clean code only at 0", "1000000000000");
    scripted_case("a clean code only at 12", "0000000000001");

    // Case 12
    $display("case %0d: a reply that carries a wrong code", cases + 1);
    failures_before = failures;
    cases++;
    foreach (script_clean[i]) script_clean[i] = (i >= 5 && i <= 9);
    wrong_code_at = 4;
    wrong_delivered = 0;
    wrong_accepted = 0;
    expected = mask_centre(script_clean);
    train(line14, ChannelScripted, Prbs7, status, code);
    check(wrong_delivered == 1, "the reply with a wrong code never reached the trainer");
    check(wrong_accepted == 0, "the reply with a wrong code was taken");
    check(done_clean(status), "training did not end done without fail");
    check(code == expected, $sformatf("trained code %0d, centre of the script %0d", code, expected));
    wrong_code_at = -1;
    $display("case %0d %s", cases, verdict(failures_before));

    // Case 13
    $display("case %0d: manual mode written mid-sweep", cases + 1);
    failures_before = failures;
    cases++;
    train(line14, ChannelNormal, Prbs7, status, trained);
    check(done_clean(status) && trained == centre14,
          "the training before the abort did not end on the sweep centre");
    apb_write(AddrManualCode, 3);
    apb_write(AddrControl, 32'h1);
    wait_for_code(6);
    $display("  sweep at code 6, writing manual mode");
    apb_write(AddrControl, 32'h2);
    requests_before = requests_seen;
    wait_done(status, code);
    $display("  code register %0d, post 0x%03h, code %0d applied before start", code, post, trained);
    check(status[StatusDone] && status[StatusFail] && status[StatusAborted] && !status[StatusBusy],
          "the abort did not end with done, fail and aborted");
    check(code == trained, $sformatf("code %0d after the abort, not the %0d applied before start",
                                     code, trained));
    check(post == 12'h007, $sformatf("post 0x%03h, not the manual code 3", post));
    repeat (4 * Timeout) @(negedge clk125);
    apb_read(AddrStatus, data);
    check(data == status, "status changed after the abort");
    apb_read(AddrCode, data);
    check(int'(data) == trained, "the code moved after the abort");
    check(requests_seen - requests_before <= 1, "the trainer went on requesting after the abort");
    // From reset the code before start is 0
    reset_dut();
    configure(Prbs7);
    apb_write(AddrManualCode, 5);
    apb_write(AddrControl, 32'h1);
    wait_for_code(6);
    apb_write(AddrControl, 32'h2);
    wait_done(status, code);
    check(status[StatusAborted] && status[StatusFail] && code == 0,
          "an abort after reset did not restore code 0");
    check(post == 12'h01f, $sformatf("post 0x%03h, not the manual code 5", post));
    $display("case %0d %s", cases, verdict(failures_before));

    // Case 14
    $display("case %0d: start and pattern written while busy", cases + 1);
    failures_before = failures;
    cases++;
    handle  = line14;
    channel = ChannelNormal;
    reset_dut();
    configure(Prbs7);
    apb_write(AddrControl, 32'h1);
    wait_for_code(3);
    apb_write(AddrControl, 32'h1);
    apb_read(AddrStatus, data);
    check(data[StatusBusy] && data[StatusRefused], "a start while busy was not refused");
    check(int'(dut.u_trainer.code_q) == 3, "a start while busy restarted the sweep");
    apb_write(AddrPattern, Prbs15);
    apb_read(AddrPattern, data);
    check(data == Prbs7, "a pattern written while busy was taken");
    wait_done(status, code);
    check(done_clean(status) && status[StatusRefused], "the sweep did not end done with refused set");
    check(code == centre14, "the sweep with refused writes ended off the centre");
    apb_write(AddrControl, 32'h1);
    apb_read(AddrStatus, data);
    check(data[StatusBusy] && !data[StatusRefused], "a start once idle was not taken, or left refused set");
    wait_done(status, code);
    apb_write(AddrControl, 32'h3);
    apb_read(AddrStatus, data);
    check(!data[StatusBusy] && data[StatusRefused], "a start with manual set was not refused");
    $display("case %0d %s", cases, verdict(failures_before));

    // Case 15
    $display("case %0d: PRBS31 sweep from a wrong reference phase", cases + 1);
    failures_before = failures;
    cases++;
    train(line14, ChannelNormal, Prbs31, status, reference);
    check(done_clean(status), "the PRBS31 reference training did not end done without fail");
    $display("  PRBS31 reference training: code %0d", reference);
    reset_dut();
    configure(Prbs31);
    apb_write(AddrManualCode, reference);
    apb_write(AddrControl, 32'h2);
    repeat (256) @(negedge clk125);
    check(dut.u_prbs_chk.locked_q, "the checker did not lock on PRBS31 at the manual code");
    lock_losses = 0;
    slip_request = SlipBits;
    $display("  checker locked, stream slipped by %0d bits, starting the sweep", SlipBits);
    apb_write(AddrControl, 32'h1);
    wait_for_code(reference);
    wait_for_window();
    repeat (16) @(negedge clk125);
    slip_request = SlipBits;
    $display("  window of code %0d open, stream slipped again by %0d bits", reference, SlipBits);
    wait_done(status, code);
    $display("  %0d losses of lock", lock_losses);
    check(lock_losses >= 2, $sformatf("%0d losses of lock for two slips", lock_losses));
    check(done_clean(status), "training did not end done without fail");
    check(code == reference, $sformatf("trained code %0d, %0d without the slips", code, reference));
    $display("case %0d %s", cases, verdict(failures_before));

    // Case 16
    $display("case %0d: unmapped addresses", cases + 1);
    failures_before = failures;
    cases++;
    reset_dut();
    foreach (unmapped[i]) begin
      apb_write(unmapped[i], 32'hffffffff);
      check(last_pslverr, $sformatf("no pslverr on a write of 0x%02h", unmapped[i]));
      apb_read(unmapped[i], data);
      check(last_pslverr, $sformatf("no pslverr on a read of 0x%02h", unmapped[i]));
      check(data == 32'h0, $sformatf("0x%02h read 0x%08h", unmapped[i], data));
    end
    foreach (addresses6[i]) begin
      apb_read(addresses6[i], data);
      check(data == resets6[i], $sformatf("0x%02h moved after unmapped writes", addresses6[i]));
      check(!last_pslverr, $sformatf("pslverr on a read of 0x%02h", addresses6[i]));
    end
    check(post == 12'h000 && !dut.u_trainer.busy_q, "an unmapped write moved the code or started training");
    $display("case %0d %s", cases, verdict(failures_before));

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
