`timescale 1ns / 1ps

// Self-checking bench of pufra_cal around a model of the window decision
module pufra_cal_bench;

  localparam real CLOCK_PERIOD = 31.25;
  localparam real WINDOW = 500.0;
  localparam real Q_WIDTH = 125.0;
  localparam real BIT_PERIOD = 2000.0;
  localparam real TOLERANCE = 0.01;
  localparam real DONE_LIMIT = 8000.0;
  localparam real LN2 = 0.6931471805599453;
  localparam int MAX_WINDOWS = 512;
  localparam int SHOWN_FAILURES = 40;

  // search schedule
  localparam int DECISIONS = 8;
  int decision_windows[DECISIONS] = '{1, 1, 1, 1, 3, 3, 3, 1};
  int needed[DECISIONS] = '{1, 1, 1, 1, 2, 2, 2, 1};
  int steps_up[DECISIONS] = '{16, 8, 4, 2, 2, 1, 0, 0};
  int steps_down[DECISIONS] = '{16, 8, 4, 2, 2, 1, 1, 1};
  int search_windows;

  // landing cases
  localparam int LANDING_RUNS = 400;
  // nepers of start per code, about those of ss_hot, tt and ff_cold
  real slopes[3] = '{0.25, 0.6, 1.1};
  real crossing_codes[7] = '{15.7, 31.7, 47.7, 17.3, 28.3, 42.3, 50.2};

  logic clk = 1'b0;
  logic en = 1'b0;
  logic dec = 1'bx;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // devices under test
  wire [5:0] code;
  wire q, rst, strobe, calm, data, dvalid, done, calerr;

  pufra_cal dut (
      .clk,
      .en,
      .dec,
      .code,
      .q,
      .rst,
      .strobe,
      .calm,
      .data,
      .dvalid,
      .done,
      .calerr
  );

  // The product's range hides R = 0 and R = 63 behind the underflow and range
  // checks, so two variants get the same decisions: one with an open range and
  // a back-off that neither underflows nor reaches the top, and one whose
  // back-off underflows for R of 1 to 5 and whose top clamps R = 62.
  localparam int VARIANTS = 3;
  int code_min[VARIANTS] = '{14, 0, 0};
  int code_max[VARIANTS] = '{58, 63, 48};
  int backoff_base[VARIANTS] = '{-12, 0, 40};
  int backoff_shift[VARIANTS] = '{4, 4, 3};
  string variant_names[VARIANTS] = '{"product", "open range", "steep"};

  wire [5:0] open_code, steep_code;
  wire open_done, open_calerr, steep_done, steep_calerr;

  pufra_cal #(
      .CODE_MIN(0),
      .CODE_MAX(63),
      .BACKOFF_BASE(0)
  ) open_range (
      .clk,
      .en,
      .dec,
      .code  (open_code),
      .q     (),
      .rst   (),
      .strobe(),
      .calm  (),
      .data  (),
      .dvalid(),
      .done  (open_done),
      .calerr(open_calerr)
  );

  pufra_cal #(
      .CODE_MIN(0),
      .CODE_MAX(48),
      .BACKOFF_BASE(40),
      .BACKOFF_SHIFT(3)
  ) steep (
      .clk,
      .en,
      .dec,
      .code  (steep_code),
      .q     (),
      .rst   (),
      .strobe(),
      .calm  (),
      .data  (),
      .dvalid(),
      .done  (steep_done),
      .calerr(steep_calerr)
  );

  function automatic logic [5:0] variant_code(input int variant);
    case (variant)
      0: return code;
      1: return open_code;
      default: return steep_code;
    endcase
  endfunction

  function automatic logic variant_calerr(input int variant);
    case (variant)
      0: return calerr;
      1: return open_calerr;
      default: return steep_calerr;
    endcase
  endfunction

  // check groups
  typedef enum int {
    GROUP_SEARCH,
    GROUP_BACKOFF,
    GROUP_LANDING,
    GROUP_TIMING,
    GROUP_QUENCH,
    GROUP_FRAMES,
    GROUP_ENABLE,
    GROUP_CALM,
    GROUPS
  } group_t;

  string group_names[GROUPS] = '{"search", "backoff", "landing", "timing", "quench", "frames", "enable", "calm"};
  int group_checks[GROUPS];
  int group_failures[GROUPS];
  int failures = 0;

  task automatic check(input group_t group, input bit ok, input string message);
    group_checks[group]++;
    if (!ok) begin
      group_failures[group]++;
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL %0.3f ns %s: %s", $realtime, group_names[group], message);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < TOLERANCE) && (b - a < TOLERANCE);
  endfunction

  // seeded uniform numbers (splitmix64)
  longint unsigned random_state = 64'd1;

  function automatic real uniform();
    longint unsigned z;
    random_state = random_state + 64'h9E3779B97F4A7C15;
    z = random_state;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return real'(z >> 11) / 9007199254740992.0;
  endfunction

  // decision models
  typedef enum int {
    MODEL_THRESHOLD,
    MODEL_NOISY,
    MODEL_TRANSMITTER
  } model_t;

  typedef enum int {
    EDGE_NEW,
    EDGE_OLD,
    EDGE_RANDOM
  } edge_t;

  string edge_names[3] = '{"new-level", "old-level", "random"};

  model_t model = MODEL_THRESHOLD;
  int threshold = 30;
  real crossing[64];

  // transmitter: a start bit and 8 data bits, three idle bits, and again
  localparam int TX_BITS = 9 + 3 + 9;
  logic [TX_BITS-1:0] tx_pattern;
  real tx_starts[2];
  edge_t edge_policy = EDGE_NEW;
  int false_before = 0;

  function automatic logic tx_level(input real t);
    int index;
    if (t < tx_starts[0]) return 1'b0;
    index = $rtoi((t - tx_starts[0]) / BIT_PERIOD);
    if (index >= TX_BITS) return 1'b0;
    return tx_pattern[TX_BITS-1-index];
  endfunction

  // window log since en rose
  int window_count = 0;
  logic [5:0] window_code[MAX_WINDOWS];
  logic window_decision[MAX_WINDOWS];
  int first_windows[2];
  real q_rise = 0.0;
  real q_fall = 0.0;
  logic [5:0] code_at_q;

  function automatic logic transmitter_window();
    logic level_start, level_end;
    level_start = tx_level(q_rise);
    level_end = tx_level(q_fall - 0.001);

    for (int s = 0; s < 2; s++) begin
      if (first_windows[s] < 0 && q_fall > tx_starts[s]) first_windows[s] = window_count;
      if (false_before > 0 && q_fall + false_before * WINDOW > tx_starts[s]
          && q_fall + (false_before - 1) * WINDOW <= tx_starts[s])
        return 1'b1;
    end

    // A window whose Q pulse straddles a transmitter edge is an edge window.
    if (level_start != level_end)
      case (edge_policy)
        EDGE_NEW: return level_end;
        EDGE_OLD: return level_start;
        default: return uniform() < 0.5;
      endcase
    return level_start;
  endfunction

  function automatic logic window_decision_now();
    case (model)
      MODEL_THRESHOLD: return int'(code_at_q) > threshold;
      MODEL_NOISY: return uniform() < crossing[code_at_q];
      default: return transmitter_window();
    endcase
  endfunction

  // comparator: decides on STROBE, unknown between decisions
  always @(posedge q) begin
    q_rise = $realtime;
    code_at_q = code;
  end

  always @(negedge q) q_fall = $realtime;

  always @(posedge strobe) begin
    #1 dec = window_decision_now();
    if (window_count < MAX_WINDOWS) begin
      window_code[window_count] = code_at_q;
      window_decision[window_count] = dec;
    end
    window_count++;
  end

  always @(negedge strobe) #2 dec = 1'bx;

  // enable, first quench and done
  real enable_rise = 0.0;
  real first_q = -1.0;
  real done_rise = -1.0;
  real latest_done = 0.0;
  int steady_moves = 0;

  always @(posedge q) if (first_q < 0.0) first_q = $realtime;

  always @(posedge done) done_rise = $realtime;

  always @(code or calerr or open_code or open_calerr or steep_code or steep_calerr)
    if (en && done && done_rise >= 0.0 && $realtime > done_rise) steady_moves++;

  // quench sequence
  real previous_q_rise = -1.0;
  real rst_fall = 0.0;
  real strobe_rise = 0.0;

  always @(posedge q) begin
    if (en && previous_q_rise > enable_rise)
      check(GROUP_QUENCH, near($realtime - previous_q_rise, WINDOW), "quench period is not 500 ns");
    previous_q_rise = $realtime;
  end

  always @(negedge q)
    if (en) check(GROUP_QUENCH, near($realtime - q_rise, Q_WIDTH), "q is not high for 4 clocks");

  always @(posedge strobe) begin
    strobe_rise = $realtime;
    check(GROUP_QUENCH, near($realtime - q_rise, 6 * CLOCK_PERIOD), "strobe does not rise 6 clocks after q");
  end

  always @(negedge strobe)
    if (en) check(GROUP_QUENCH, near($realtime - strobe_rise, 2 * CLOCK_PERIOD), "strobe is not 2 clocks wide");

  always @(negedge rst) begin
    rst_fall = $realtime;
    #0.001 check(GROUP_QUENCH, q === 1'b1, "rst fell without q");
  end

  always @(posedge rst)
    if (en) check(GROUP_QUENCH, near($realtime - rst_fall, 12 * CLOCK_PERIOD), "rst is not low for 12 clocks");

  // CALM holds through every search window and falls once, before done
  int calm_falls = 0;

  always @(negedge calm) if (en) calm_falls++;

  always @(posedge strobe)
    if (en) check(GROUP_CALM, calm === !done, $sformatf("calm %b at a strobe with done %b", calm, done));

  always @(posedge done)
    if (en) check(GROUP_CALM, calm === 1'b0 && calm_falls == 1,
                  $sformatf("calm %b and %0d falls at done", calm, calm_falls));

  // received bits, with the window each one was voted in
  localparam int MAX_BITS = 64;
  logic received[MAX_BITS];
  int received_window[MAX_BITS];
  int received_count = 0;

  always @(posedge dvalid) begin
    if (received_count < MAX_BITS) begin
      received[received_count] = data;
      received_window[received_count] = window_count - 1;
    end
    received_count++;
  end

  // reference search and back-off
  int expected_trial[MAX_WINDOWS];

  function automatic int reference_search();
    int trial, window, ones;
    trial = 32;
    window = 0;
    for (int k = 0; k < DECISIONS; k++) begin
      ones = 0;
      for (int i = 0; i < decision_windows[k]; i++) begin
        expected_trial[window] = trial;
        if (window_decision[window] === 1'b1) ones++;
        window++;
      end
      if (ones >= needed[k]) trial = trial > steps_down[k] ? trial - steps_down[k] : 0;
      else trial = trial + steps_up[k] < 63 ? trial + steps_up[k] : 63;
    end
    return trial;
  endfunction

  localparam int CAUSE_ZERO = 1, CAUSE_TOP = 2, CAUSE_UNDERFLOW = 4, CAUSE_BELOW = 8, CAUSE_ABOVE = 16;
  int sole_causes = 0;
  int clamps_seen = 0;

  task automatic reference_backoff(input int variant, input int result, output int expected_code,
                                  output bit expected_error);
    int margin, backed, causes;
    margin = (result + backoff_base[variant] + (1 << (backoff_shift[variant] - 1))) >> backoff_shift[variant];
    causes = 0;
    if (result == 0) causes |= CAUSE_ZERO;
    if (result == 63) causes |= CAUSE_TOP;
    if (margin > result) causes |= CAUSE_UNDERFLOW;
    backed = margin > result ? 0 : result - margin;
    if (backed < code_min[variant]) causes |= CAUSE_BELOW;
    if (backed > code_max[variant]) causes |= CAUSE_ABOVE;
    expected_code = backed < code_min[variant] ? code_min[variant]
                  : backed > code_max[variant] ? code_max[variant] : backed;
    expected_error = causes != 0;
    if (causes != 0 && (causes & (causes - 1)) == 0) sole_causes |= causes;
    if (expected_code != backed) clamps_seen |= backed < code_min[variant] ? 1 : 2;
  endtask

  // steps
  int last_result;
  real longest_done = 0.0;

  // en falls off the clock edge, where the bench cannot race the logic
  task automatic drop_enable();
    #5.1;
    if (done) check(GROUP_TIMING, steady_moves == 0, "code or calerr moved after done");
    en = 1'b0;
  endtask

  task automatic check_reset_outputs(input group_t group, input string where);
    check(group, code === 6'd32 && q === 1'b0 && rst === 1'b1 && strobe === 1'b0 && calm === 1'b1 && data === 1'b0
                 && dvalid === 1'b0 && done === 1'b0 && calerr === 1'b0,
          $sformatf("outputs are not at reset %s", where));
    check(group, open_code === 6'd32 && open_done === 1'b0 && open_calerr === 1'b0
                 && steep_code === 6'd32 && steep_done === 1'b0 && steep_calerr === 1'b0,
          $sformatf("a variant is not at reset %s", where));
  endtask

  task automatic raise_enable(input real offset);
    @(posedge clk);
    #(offset);
    window_count = 0;
    calm_falls = 0;
    first_q = -1.0;
    done_rise = -1.0;
    steady_moves = 0;
    received_count = 0;
    en = 1'b1;
    enable_rise = $realtime;
  endtask

  task automatic wait_done();
    for (int i = 0; i < 20 * 16 && !done; i++) @(posedge clk);
  endtask

  // one calibration from a low en, judged against the reference
  task automatic calibrate(input real offset);
    int expected_code;
    bit expected_error;

    drop_enable();
    repeat (2) @(posedge clk);
    raise_enable(offset);
    wait_done();
    #1;

    check(GROUP_SEARCH, done === 1'b1, "done never rose");
    check(GROUP_SEARCH, window_count == search_windows,
          $sformatf("%0d windows before done, not %0d", window_count, search_windows));
    last_result = reference_search();
    for (int i = 0; i < search_windows; i++)
      check(GROUP_SEARCH, window_code[i] === 6'(expected_trial[i]),
            $sformatf("window %0d at code %0d, not %0d", i, window_code[i], expected_trial[i]));
    check(GROUP_SEARCH, open_done === 1'b1 && steep_done === 1'b1, "a variant did not finish with the product");

    for (int variant = 0; variant < VARIANTS; variant++) begin
      reference_backoff(variant, last_result, expected_code, expected_error);
      check(GROUP_BACKOFF, variant_code(variant) === 6'(expected_code) && variant_calerr(variant) === expected_error,
            $sformatf("%s back-off of %0d gave code %0d calerr %b, not %0d and %b", variant_names[variant],
                      last_result, variant_code(variant), variant_calerr(variant), expected_code,
                      expected_error));
    end

    check(GROUP_TIMING, done_rise - enable_rise < DONE_LIMIT, "done later than 8 us after en");
    check(GROUP_TIMING, first_q - enable_rise > WINDOW && first_q - enable_rise < WINDOW + 2 * CLOCK_PERIOD + TOLERANCE,
          "first quench is not one idle period after en");
    check(GROUP_TIMING, near(done_rise - first_q, search_windows * WINDOW), "done does not follow the last decision");
    if (done_rise - enable_rise > longest_done) longest_done = done_rise - enable_rise;
  endtask

  // Deterministic crossing at every threshold. Thresholds of -1 and 63 give
  // a comparator stuck at 1 and at 0.
  task automatic run_thresholds();
    model = MODEL_THRESHOLD;
    for (int t = -1; t <= 63; t++) begin
      threshold = t;
      calibrate(3.1 + (t + 1) % 29);
      check(GROUP_SEARCH, last_result == (t < 0 ? 0 : t), $sformatf("threshold %0d landed at %0d", t, last_result));
      repeat (3 * 16) @(posedge clk);
    end
    check(GROUP_BACKOFF, sole_causes == 31, $sformatf("calerr causes seen alone %b, not all five", sole_causes));
    check(GROUP_BACKOFF, clamps_seen == 3, "the clamp was not reached at both ends");
  endtask

  // Noisy crossing: the landing of every run stays exact against the
  // reference, and its spread is bounded over the runs.
  task automatic run_landing(input real slope, input real middle, input int seed);
    real sum, squares, mean, sigma, share;
    int landed;
    model = MODEL_NOISY;
    random_state = 64'(seed);
    for (int c = 0; c < 64; c++) crossing[c] = $exp(-LN2 * $exp(-2.0 * slope * (c - middle)));
    sum = 0.0;
    squares = 0.0;
    landed = 0;
    for (int run = 0; run < LANDING_RUNS; run++) begin
      calibrate(1.0 + (run % 23) * 1.3);
      sum += last_result - middle;
      squares += (last_result - middle) * (last_result - middle);
      if (last_result >= middle - 3.0 && last_result <= middle + 1.0) landed++;
    end
    mean = sum / LANDING_RUNS;
    sigma = $sqrt(squares / LANDING_RUNS - mean * mean);
    share = 100.0 * landed / LANDING_RUNS;
    $display("landing g %0.2f c50 %0.1f: mean offset %0.2f code, spread %0.2f code, %0.1f %% within 2 codes of c50 - 1, %0d runs",
             slope, middle, mean, sigma, share, LANDING_RUNS);
    check(GROUP_LANDING, mean >= -1.25 && mean <= -0.25, $sformatf("mean landing %0.2f off c50 %0.1f", mean, middle));
    check(GROUP_LANDING, sigma <= 0.45 + 0.25 / slope, $sformatf("landing spread %0.2f at c50 %0.1f", sigma, middle));
    check(GROUP_LANDING, share >= 85.0, $sformatf("only %0.1f %% landed near c50 %0.1f", share, middle));
  endtask

  // Frames off the window grid. The first window whose Q pulse reaches into
  // a start bit opens its frame, one window later when it is an edge window
  // decided 0, and one window earlier when a false window comes just before.
  real frame_offsets[6] = '{20.0, 60.0, 110.0, 200.0, 330.0, 470.0};

  task automatic send_frames(input logic [7:0] first, input logic [7:0] second, input int whole, input real offset,
                             input edge_t policy, input int false_distance, input int windows, output bit frame_ok);
    real grid;
    int expected_offset, opening;

    edge_policy = policy;
    false_before = false_distance;
    tx_pattern = {1'b1, first, 3'b000, 1'b1, second};
    @(posedge q);
    grid = $realtime;
    tx_starts[0] = grid + (4 + whole) * WINDOW + offset;
    tx_starts[1] = tx_starts[0] + 12 * BIT_PERIOD;
    first_windows[0] = -1;
    first_windows[1] = -1;
    received_count = 0;
    model = MODEL_TRANSMITTER;
    repeat ((4 + whole + windows) * 16) @(posedge clk);

    frame_ok = received_count == 16;
    for (int i = 0; i < 16 && i < received_count; i++)
      if (received[i] !== tx_pattern[TX_BITS-2-i-(i >= 8 ? 4 : 0)]) frame_ok = 0;
    for (int s = 0; s < 2 && received_count == 16; s++) begin
      expected_offset = window_decision[first_windows[s]] === 1'b0 ? 1 : (false_distance == 1 ? -1 : 0);
      opening = received_window[8*s] - 7;
      if (opening - first_windows[s] != expected_offset) frame_ok = 0;
    end
  endtask

  task automatic run_frames();
    logic [7:0] first, second;
    bit frame_ok;
    for (int whole = 0; whole < 4; whole++)
      for (int o = 0; o < 6; o++)
        for (int policy = EDGE_NEW; policy <= EDGE_RANDOM; policy++)
          for (int distance = 0; distance <= 3; distance++) begin
            random_state = 64'(1000 + 97 * whole + 13 * o + 5 * policy + distance);
            first = 8'($rtoi(uniform() * 256.0));
            second = 8'($rtoi(uniform() * 256.0));
            model = MODEL_THRESHOLD;
            threshold = 30;
            calibrate(5.0 + o);
            send_frames(first, second, whole, frame_offsets[o], edge_t'(policy), distance, TX_BITS * 4 + 8, frame_ok);

            check(GROUP_FRAMES, frame_ok,
                  $sformatf("frames %0d windows and %0.0f ns in, %s edges, false window %0d before: %0d bits",
                            whole, frame_offsets[o], edge_names[policy], distance, received_count));
          end
  endtask

  // en dropped mid-calibration and mid-frame
  task automatic run_enable();
    bit frame_ok;
    for (int windows = 0; windows <= 13; windows += 3) begin
      model = MODEL_THRESHOLD;
      threshold = 41;
      drop_enable();
      repeat (2) @(posedge clk);
      raise_enable(6.2);
      while (window_count < windows) @(posedge clk);
      repeat (windows % 16) @(posedge clk);
      #7.3 en = 1'b0;
      #0.5 check_reset_outputs(GROUP_ENABLE, $sformatf("just after en fell in window %0d", windows));
      repeat (3) @(posedge clk);
      #2 check_reset_outputs(GROUP_ENABLE, "while en is low");
      threshold = 22;
      calibrate(11.9);
      check(GROUP_ENABLE, last_result == 22, $sformatf("restart after window %0d landed at %0d", windows, last_result));
    end

    // two bits into a frame
    threshold = 30;
    calibrate(4.4);
    send_frames(8'b11001010, 8'b00110101, 1, 60.0, EDGE_RANDOM, 0, 16, frame_ok);
    check(GROUP_ENABLE, received_count > 0 && received_count < 8,
          $sformatf("%0d bits before en fell, not part of a frame", received_count));
    #3.3 en = 1'b0;
    model = MODEL_THRESHOLD;
    #0.5 check_reset_outputs(GROUP_ENABLE, "just after en fell in a frame");
    threshold = 45;
    calibrate(8.8);
    check(GROUP_ENABLE, last_result == 45, $sformatf("restart after a frame landed at %0d", last_result));
    send_frames(8'b10011100, 8'b01100011, 2, 95.0, EDGE_NEW, 2, TX_BITS * 4 + 8, frame_ok);
    check(GROUP_ENABLE, frame_ok, "frames after a restart");
  endtask

  // cases
  initial begin
    search_windows = 0;
    for (int k = 0; k < DECISIONS; k++) search_windows += decision_windows[k];

    run_thresholds();
    for (int s = 0; s < 3; s++)
      for (int m = 0; m < 7; m++) run_landing(slopes[s], crossing_codes[m], 1 + 7 * s + m);
    run_frames();
    run_enable();
    drop_enable();

    $display("done after en: %0.3f us at most", longest_done / 1000.0);
    for (int g = 0; g < GROUPS; g++) begin
      if (group_checks[g] == 0) begin
        failures++;
        $display("FAIL group %s made no check", group_names[g]);
      end
      $display("group %s: %0d checks, %0d failed", group_names[g], group_checks[g], group_failures[g]);
    end
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung bench without a failures line, so that it cannot pass.
  initial begin
    #500.0e6;
    $display("bench stopped at the time limit");
    $finish;
  end

endmodule
