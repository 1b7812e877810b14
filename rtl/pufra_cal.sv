`timescale 1ns / 1ps

// Calibration and reception logic of Pufra. A 4-bit counter of the 32 MHz
// clock makes the 2 MHz quench, and each quench period is one window with one
// comparator decision. After enable we search the tail code with 8 up/down
// decisions over 14 windows while CALM holds the comparator's zero later, back
// the result off by up to three codes and raise done. From then on the slicer
// frames bits of four windows from each start bit and votes each bit.
module pufra_cal #(
    parameter int CODE_MIN = 14,
    parameter int CODE_MAX = 58,
    // The back-off as a right shift: the code drops by (code + BACKOFF_BASE) /
    // 2^BACKOFF_SHIFT, rounded to nearest with halves up, so by nothing below
    // code 20, one code up to 35, two up to 51 and three above. A base below
    // minus half the divisor wraps codes 0 to 3 into an underflow, which
    // CALERR reports with them anyway.
    parameter int BACKOFF_BASE = -12,
    parameter int BACKOFF_SHIFT = 4
) (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    output logic [5:0] code,
    output logic       q,
    output logic       rst,
    output logic       strobe,
    output logic       calm,
    output logic       data,
    output logic       dvalid,
    output logic       done,
    output logic       calerr
);

  // enable synchroniser, asserts reset asynchronously
  logic [1:0] enable_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};

  assign reset_n = enable_sync[1];

  // quench sequencer
  logic [3:0] count;
  logic       windows_on;
  logic [3:0] count_next;
  logic       windows_next;
  logic       decide;

  assign count_next   = count + 4'd1;
  assign windows_next = windows_on | (count == 4'd15);
  // dec needs no synchroniser: the comparator decides as STROBE rises, one
  // clock before the sampling edge, and holds until STROBE falls one clock
  // after it.
  assign decide       = windows_on & (count == 4'd6);

  // The outputs are decoded from the next count and registered, so the
  // buffers to the analog blocks never see a decoder glitch.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count      <= 4'd0;
      windows_on <= 1'b0;
      q          <= 1'b0;
      strobe     <= 1'b0;
      rst        <= 1'b1;
    end else begin
      count      <= count_next;
      windows_on <= windows_next;
      q          <= windows_next & (count_next <= 4'd3);
      strobe     <= windows_next & (count_next == 4'd6 || count_next == 4'd7);
      rst        <= ~(windows_next & (count_next <= 4'd11));
    end

  // Search schedule. Icarus takes no array parameters, so each table is a flat
  // vector with the first decision in its top field. A decision is crossed when
  // at least NEEDED of its windows decided 1, and the trial code then moves
  // down by its DOWN step, otherwise up by its UP step. The first decisions
  // bisect on single windows, the later ones take a majority of three where a
  // close call matters, and the last two only step down.
  localparam int DECISIONS = 8;
  localparam int WINDOW_BITS = 2;
  localparam int STEP_BITS = 6;
  localparam logic [WINDOW_BITS*DECISIONS-1:0] DECISION_WINDOWS =
      {2'd1, 2'd1, 2'd1, 2'd1, 2'd3, 2'd3, 2'd3, 2'd1};
  localparam logic [WINDOW_BITS*DECISIONS-1:0] NEEDED =
      {2'd1, 2'd1, 2'd1, 2'd1, 2'd2, 2'd2, 2'd2, 2'd1};
  localparam logic [STEP_BITS*DECISIONS-1:0] UP =
      {6'd16, 6'd8, 6'd4, 6'd2, 6'd2, 6'd1, 6'd0, 6'd0};
  localparam logic [STEP_BITS*DECISIONS-1:0] DOWN =
      {6'd16, 6'd8, 6'd4, 6'd2, 6'd2, 6'd1, 6'd1, 6'd1};
  localparam logic [5:0] START_CODE = 6'd32;

  logic [2:0]             decision;
  logic [WINDOW_BITS-1:0] decision_window;
  logic [WINDOW_BITS-1:0] last_window;
  logic [WINDOW_BITS-1:0] needed;
  logic [WINDOW_BITS-1:0] ones;
  logic [STEP_BITS-1:0]   step_up;
  logic [STEP_BITS-1:0]   step_down;
  logic                   last_decision;
  logic                   searching;

  localparam int FIELD = DECISIONS - 1;

  assign last_decision = decision == 3'(FIELD);
  assign last_window   = DECISION_WINDOWS[WINDOW_BITS*(FIELD-int'(decision)) +: WINDOW_BITS] - 1'b1;
  assign needed        = NEEDED[WINDOW_BITS*(FIELD-int'(decision)) +: WINDOW_BITS];
  assign step_up       = UP[STEP_BITS*(FIELD-int'(decision)) +: STEP_BITS];
  assign step_down     = DOWN[STEP_BITS*(FIELD-int'(decision)) +: STEP_BITS];

  // CALM is the search flag itself, a register, so it falls with the last
  // decision while Q is low and every window after it is received unshifted.
  assign calm = searching;

  // next trial code, clamped to 0..63
  logic [WINDOW_BITS-1:0] ones_now;
  logic                   crossed_now;
  logic [6:0]             raised;
  logic [5:0]             stepped;

  assign ones_now    = ones + WINDOW_BITS'(dec);
  assign crossed_now = ones_now >= needed;
  assign raised      = {1'b0, code} + 7'(step_up);
  assign stepped     = crossed_now ? (code < step_down ? 6'd0 : code - step_down)
                                   : (raised > 7'd63 ? 6'd63 : raised[5:0]);

  // the result is the code after the last step
  logic [5:0] resolved;

  assign resolved = stepped;

  // back-off and plausibility
  logic [7:0] rounded;
  logic [7:0] margin;
  logic       underflow;
  logic [5:0] backed;
  logic       too_low;
  logic       too_high;
  logic [5:0] final_code;
  logic       final_error;

  assign rounded      = {2'b00, resolved} + 8'(BACKOFF_BASE + (1 << (BACKOFF_SHIFT - 1)));
  assign margin       = rounded >> BACKOFF_SHIFT;
  assign underflow    = margin > {2'b00, resolved};
  assign backed       = underflow ? 6'd0 : resolved - margin[5:0];
  assign too_low      = {2'b00, backed} < 8'(CODE_MIN);
  assign too_high     = {2'b00, backed} > 8'(CODE_MAX);
  assign final_code   = too_low ? 6'(CODE_MIN) : (too_high ? 6'(CODE_MAX) : backed);
  assign final_error  = (resolved == 6'd0) | (resolved == 6'd63) | underflow | too_low | too_high;

  logic search_error;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code            <= START_CODE;
      decision        <= 3'd0;
      decision_window <= '0;
      ones            <= '0;
      searching       <= 1'b1;
      search_error    <= 1'b0;
      done            <= 1'b0;
      calerr          <= 1'b0;
    end else begin
      if (decide && searching) begin
        if (decision_window != last_window) begin
          decision_window <= decision_window + 1'b1;
          ones            <= ones_now;
        end else if (!last_decision) begin
          code            <= stepped;
          decision        <= decision + 3'd1;
          decision_window <= '0;
          ones            <= '0;
        end else begin
          code         <= final_code;
          search_error <= final_error;
          searching    <= 1'b0;
        end
      end

      // The code settles at the last decision, while Q is low, and done
      // follows at the start of the next quench period.
      if (!searching && !done && count == 4'd15) begin
        done   <= 1'b1;
        calerr <= search_error;
      end
    end

  // bit slicer
  logic       in_frame;
  logic [5:0] frame_window;
  logic [2:0] history;
  logic [2:0] bit_votes;
  logic       bit_value;
  logic       bit_ready;
  logic       start_failed;

  // history[2] is the first window of the four, dec the last
  assign bit_votes = 3'(history[2]) + 3'(history[1]) + 3'(history[0]) + 3'(dec);
  assign bit_ready = in_frame && frame_window[1:0] == 2'd3 && frame_window != 6'd3;

  // A start needs its first two windows decided 1 and one of the other two.
  // A lone noise window is dropped at the next window, so it can never open a
  // frame two windows ahead of a real start bit. The second window is judged
  // as it arrives, so the window after it can already open a new frame.
  assign start_failed = (frame_window == 6'd1 && !dec) ||
                        (frame_window == 6'd3 && !history[0] && !dec);

  // With one edge window wrong a bit has 3 or 1 ones. A tie of 2 is decided
  // by the third window, which lies inside the bit whether the frame opened on
  // the start's edge window, after it, or one window early on a false one.
  assign bit_value = bit_votes >= 3'd3 || (bit_votes == 3'd2 && history[0]);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      in_frame     <= 1'b0;
      frame_window <= 6'd0;
      history      <= 3'b000;
      data         <= 1'b0;
      dvalid       <= 1'b0;
    end else if (decide) begin
      dvalid <= done && bit_ready;

      if (done) begin
        history <= {history[1:0], dec};

        if (!in_frame) begin
          in_frame     <= dec;
          frame_window <= 6'd1;
        end else begin
          frame_window <= frame_window + 6'd1;
          if (start_failed || frame_window == 6'd35) in_frame <= 1'b0;
        end

        if (bit_ready) data <= bit_value;
      end
    end

endmodule
