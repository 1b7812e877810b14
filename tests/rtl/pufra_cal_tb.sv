`timescale 1ns / 1ps

// Smoke testbench of pufra_cal, driven through its d_cosim wrapper
module pufra_cal_tb;

  localparam real CLOCK_PERIOD = 31.25;
  localparam real WINDOW = 500.0;
  localparam real BIT_PERIOD = 2000.0;
  localparam real TOLERANCE = 0.01;
  localparam logic [13:0] RESET_OUTPUTS = 14'b1_0_0_0_0_0_1_0_100000;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic dec = 1'bx;
  wire [13:0] dout;

  pufra_cal_cosim dut (
      .din ({en, dec, clk}),
      .dout(dout)
  );

  wire [5:0] code = dout[5:0];
  wire q = dout[6];
  wire rst = dout[7];
  wire strobe = dout[8];
  wire data = dout[9];
  wire dvalid = dout[10];
  wire done = dout[11];
  wire calerr = dout[12];
  wire calm = dout[13];

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  real enable_rise = 0.0;
  real done_rise = 0.0;

  // checks
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOLERANCE) && (b - a < TOLERANCE);
  endfunction

  // seeded random, from the upper bits because the low bits of $random are poor
  int seed = 1;

  function automatic int roll(input int n);
    int r;
    r = $random(seed);
    return ((r >> 8) & 32'hffffff) % n;
  endfunction

  // decision models
  typedef enum {
    MODEL_THRESHOLD,
    MODEL_NOISY,
    MODEL_ONE,
    MODEL_ZERO,
    MODEL_SCRIPT,
    MODEL_TX
  } model_t;

  model_t model = MODEL_THRESHOLD;
  int threshold = 37;
  string script = "";
  int script_index = 0;

  // Crossing probability in percent around the threshold, for the noisy model
  function automatic int cross_percent(input int c);
    if (c > threshold + 1) return 97;
    if (c == threshold + 1) return 60;
    if (c == threshold) return 15;
    if (c == threshold - 1) return 3;
    return 0;
  endfunction

  // transmitter: frames of a start bit and 8 data bits, MSB first
  localparam int TX_BITS = 9 + 3 + 9;
  logic [TX_BITS-1:0] tx_pattern;
  real tx_start = 1.0e12;
  real edge_offset = 60.0;
  int edge_policy = 0;  // 0 random, 1 new level, 2 old level
  int false_ones = 0;
  int edge_windows = 0;
  int start_edge_decisions[2];

  function automatic logic tx_level(input real t);
    int index;
    if (t < tx_start) return 1'b0;
    index = $rtoi((t - tx_start) / BIT_PERIOD);
    if (index >= TX_BITS) return 1'b0;
    return tx_pattern[TX_BITS-1-index];
  endfunction

  real q_rise = 0.0;
  real q_fall = 0.0;
  logic [5:0] window_code;

  function automatic logic window_decision();
    logic level_start, level_end, edge_decision;
    case (model)
      MODEL_THRESHOLD: return window_code > threshold;
      MODEL_NOISY: return roll(100) < cross_percent(window_code);
      MODEL_ONE: return 1'b1;
      MODEL_ZERO: return 1'b0;
      MODEL_SCRIPT: begin
        script_index++;
        return script_index <= script.len() && script[script_index-1] == "1";
      end
      default: begin
        // A window whose Q pulse straddles a transmitter edge is an edge window.
        level_start = tx_level(q_rise);
        level_end = tx_level(q_fall - 0.001);
        if (level_start != level_end) begin
          edge_windows++;
          case (edge_policy)
            1: edge_decision = level_end;
            2: edge_decision = level_start;
            default: edge_decision = roll(2);
          endcase
          if (q_rise < tx_start && q_fall > tx_start) start_edge_decisions[0] = edge_decision;
          if (q_rise < tx_start + 12 * BIT_PERIOD && q_fall > tx_start + 12 * BIT_PERIOD)
            start_edge_decisions[1] = edge_decision;
          return edge_decision;
        end
        if (level_start == 1'b0 && roll(100) == 0) begin
          false_ones++;
          return 1'b1;
        end
        return level_start;
      end
    endcase
  endfunction

  // comparator: decides on STROBE, unknown between decisions
  int calibration_windows = 0;
  logic [5:0] window_codes[0:15];
  logic window_decisions[0:15];

  always @(posedge q) begin
    q_rise = $realtime;
    window_code = code;
  end

  always @(negedge q) q_fall = $realtime;

  always @(posedge strobe) begin
    #1 dec = window_decision();
    if (!done && calibration_windows < 16) begin
      window_codes[calibration_windows] = window_code;
      window_decisions[calibration_windows] = dec;
    end
    if (!done) calibration_windows++;
  end

  always @(negedge strobe) #2 dec = 1'bx;

  // CALM is high through every search window and low in every window after done
  always @(posedge strobe)
    if (en && calm !== !done) fail($sformatf("calm %b at a strobe with done %b", calm, done));

  // Outputs are known from the first clock edge on, in reset or not.
  int unknown_outputs = 0;

  always @(negedge clk)
    if ($realtime > CLOCK_PERIOD && $isunknown(dout)) unknown_outputs++;

  // quench sequence
  real previous_q_rise = -1.0;
  real rst_fall = 0.0;
  real strobe_rise = 0.0;
  int sequence_errors = 0;

  always @(posedge q) begin
    if (previous_q_rise >= 0.0 && !near($realtime - previous_q_rise, WINDOW)) sequence_errors++;
    previous_q_rise = $realtime;
  end

  // Edges made by en falling and the first edges from unknown are not checked.
  always @(negedge q)
    if (en && q_rise > enable_rise && !near($realtime - q_rise, 4 * CLOCK_PERIOD)) sequence_errors++;

  always @(posedge strobe) begin
    strobe_rise = $realtime;
    if (!near($realtime - q_rise, 6 * CLOCK_PERIOD)) sequence_errors++;
  end

  always @(negedge strobe)
    if (en && strobe_rise > enable_rise && !near($realtime - strobe_rise, 2 * CLOCK_PERIOD))
      sequence_errors++;

  always @(negedge rst) begin
    rst_fall = $realtime;
    #0.001 if (!q) sequence_errors++;
  end

  always @(posedge rst)
    if (en && !near($realtime - rst_fall, 12 * CLOCK_PERIOD)) sequence_errors++;

  // received bits
  logic received[0:63];
  int received_count = 0;
  real dvalid_rise = 0.0;
  logic dvalid_data;

  always @(posedge dvalid) begin
    dvalid_rise = $realtime;
    #0.001 dvalid_data = data;
    if (received_count < 64) received[received_count] = data;
    received_count++;
  end

  real data_change = 0.0;

  always @(data) data_change = $realtime;

  always @(negedge dvalid) if (en && dvalid_rise > enable_rise) begin
    if (!near($realtime - dvalid_rise, WINDOW)) fail("dvalid not one quench period wide");
    if (data !== dvalid_data || data_change > dvalid_rise) fail("data moved while dvalid was high");
  end

  // done and code after calibration

  always @(posedge done) done_rise = $realtime;

  always @(code)
    if (done && $realtime > done_rise) fail("code moved after done");

  always @(calerr)
    if (done && $realtime > done_rise) fail("calerr moved after done");

  // steps
  task automatic raise_enable(input real offset);
    #(offset) en = 1'b1;
    enable_rise = $realtime;
    previous_q_rise = -1.0;
    calibration_windows = 0;
  endtask

  task automatic check_reset_outputs(input string where);
    if ($isunknown(dout)) fail($sformatf("unknown output %b %s", dout, where));
    else if (dout !== RESET_OUTPUTS) fail($sformatf("output %b is not the reset value %s", dout, where));
  endtask

  task automatic wait_done();
    int count;
    for (count = 0; count < 1000 && !done; count++) @(posedge clk);
    if (!done) fail("done never rose");
  endtask

  // Every window of a decision keeps its trial code, and the code moves
  // between the bisecting decisions unless it is held at 0 or 63. The last
  // two decisions only step down.
  task automatic report_calibration();
    int windows[8], first, crossed, sar;
    string codes, decisions;
    windows = '{1, 1, 1, 1, 3, 3, 3, 1};
    $display("calibration_windows = %0d", calibration_windows);
    if (calibration_windows != 14) fail("calibration did not take 14 windows");
    codes = "";
    decisions = "";
    for (int i = 0; i < 14 && i < calibration_windows; i++) begin
      codes = {codes, $sformatf(" %0d", window_codes[i])};
      decisions = {decisions, $sformatf(" %0d", window_decisions[i])};
    end
    $display("trial_codes =%s", codes);
    $display("window_decisions =%s", decisions);
    first = 0;
    for (int k = 0; k < 8 && calibration_windows >= 14; k++) begin
      for (int i = first + 1; i < first + windows[k]; i++)
        if (window_codes[i] !== window_codes[first]) fail("trial code moved inside a decision");
      if (k > 0 && k < 7 && window_codes[first] === window_codes[first-1]
          && window_codes[first] != 0 && window_codes[first] != 63)
        fail("trial code did not move between decisions");
      first += windows[k];
    end
    crossed = window_decisions[13] === 1'b1;
    sar = crossed && window_codes[13] != 0 ? window_codes[13] - 1 : window_codes[13];
    $display("sar_code = %0d", sar);
    $display("code = %0d", code);
    $display("calerr = %0d", calerr);
    $display("done_us = %0.4f", (done_rise - enable_rise) / 1000.0);
    if (done_rise - enable_rise >= 8000.0) fail("done later than 8 us after en");
  endtask

  task automatic run_calibration();
    raise_enable(10 * CLOCK_PERIOD + 7.3);
    wait_done();
    repeat (script.len() * 16) @(posedge clk);
    repeat (20 * 16) @(posedge clk);
    report_calibration();
  endtask

  task automatic run_reset();
    real first_q;

    en = 1'b0;
    dec = 1'bx;
    repeat (2) @(posedge clk);
    repeat (40) begin
      @(clk);
      #3 check_reset_outputs("while en is low");
    end

    // en rises between clock edges
    raise_enable(9.1);
    first_q = -1.0;
    for (int i = 0; i < 20 * 16 && first_q < 0.0; i++) begin
      @(posedge clk or posedge q);
      if (q) first_q = $realtime;
      else if (rst !== 1'b1 || strobe !== 1'b0 || code !== 6'b100000 || done !== 1'b0)
        fail("first quench period after en is not idle");
    end
    $display("first_q_ns = %0.3f", first_q - enable_rise);
    if (first_q - enable_rise < WINDOW) fail("q rose within the first quench period");

    // en falls in the middle of a quench period and of a clock period
    repeat (6 * 16 + 3) @(posedge clk);
    #11.1 en = 1'b0;
    #0.5 check_reset_outputs("0.5 ns after en fell");
    repeat (5) begin
      @(clk);
      #3 check_reset_outputs("while en is low again");
    end

    // second start, mid-period
    raise_enable(13.7);
    wait_done();
    repeat (20 * 16) @(posedge clk);
    report_calibration();
  endtask

  task automatic report_received();
    string bits;
    bits = "";
    for (int i = 0; i < received_count && i < 64; i++) bits = {bits, received[i] ? "1" : "0"};
    $display("received_bits = %0d", received_count);
    $display("received = %s", bits);
  endtask

  task automatic run_frames();
    real grid;
    int idle_windows;
    logic [7:0] first_frame, second_frame;

    if (!$value$plusargs("first_frame=%b", first_frame)) first_frame = 8'b10110010;
    if (!$value$plusargs("second_frame=%b", second_frame)) second_frame = 8'b01101101;
    if (!$value$plusargs("idle_windows=%d", idle_windows)) idle_windows = 400;
    tx_pattern = {1'b1, first_frame, 3'b000, 1'b1, second_frame};

    model = MODEL_THRESHOLD;
    raise_enable(10 * CLOCK_PERIOD + 7.3);
    wait_done();
    @(posedge q);
    grid = $realtime;
    tx_start = grid + idle_windows * WINDOW + edge_offset;
    model = MODEL_TX;

    for (int i = 0; i < (idle_windows + TX_BITS * 4 + 40) * 16; i++) @(posedge clk);

    report_received();
    $display("false_ones = %0d", false_ones);
    $display("edge_windows = %0d", edge_windows);
    $display("start_edge_decisions = %0d %0d", start_edge_decisions[0], start_edge_decisions[1]);
  endtask

  // cases
  string case_name;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "threshold";
    if (!$value$plusargs("threshold=%d", threshold)) threshold = 37;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("edge_policy=%d", edge_policy)) edge_policy = 0;
    if (!$value$plusargs("edge_offset=%f", edge_offset)) edge_offset = 60.0;
    $display("case = %s", case_name);

    if (case_name == "threshold") begin
      model = MODEL_THRESHOLD;
      run_calibration();
    end else if (case_name == "noisy") begin
      model = MODEL_NOISY;
      run_calibration();
    end else if (case_name == "always_one") begin
      model = MODEL_ONE;
      run_calibration();
    end else if (case_name == "always_zero") begin
      model = MODEL_ZERO;
      run_calibration();
    end else if (case_name == "script") begin
      model = MODEL_SCRIPT;
      if (!$value$plusargs("windows=%s", script)) fail("script case without windows");
      run_calibration();
      report_received();
    end else if (case_name == "reset") begin
      model = MODEL_THRESHOLD;
      run_reset();
    end else if (case_name == "frames") run_frames();
    else fail({"unknown case ", case_name});

    $display("sequence_errors = %0d", sequence_errors);
    if (sequence_errors != 0) fail("quench sequence timing");
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) fail("unknown outputs");
    $display("VERDICT %s failures=%0d", failures == 0 ? "PASS" : "FAIL", failures);
    $finish;
  end

  // bound on simulated time
  initial begin
    #2.0e6;
    fail("time limit");
    $display("VERDICT FAIL failures=%0d", failures);
    $finish;
  end

endmodule
