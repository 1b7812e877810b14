`timescale 1ns / 1ps

// Calibration and reception logic of Pufra. A 4-bit counter of the 32 MHz
// clock makes the 2 MHz quench, and each quench period is one window with one
// comparator decision. After enable we run a successive-approximation search
// of the tail code over 13 windows, back the result off by about a 32nd
// of its tail current and raise done. From then on the slicer frames bits of
// four windows from each start bit and votes each bit from its windows.
module pufra_cal #(
    parameter int CODE_MIN = 12,
    parameter int CODE_MAX = 58
) (
    input  logic       clk,
    input  logic       en,
    input  logic       dec,
    output logic [5:0] code,
    output logic       q,
    output logic       rst,
    output logic       strobe,
    output logic       data,
    output logic       dvalid,
    output logic       done,
    output logic       calerr
);

  // Tail current of code 0 in LSBs (90 uA over 22 uA), and the back-off as a
  // right shift: the code drops by (code + TAIL_BASE) / 32, rounded to nearest
  // with halves up, so code 28 goes to 27 and code 63 to 61. A sixteenth took
  // the -70 dBm windows at ss_hot down onto the comparator's threshold.
  localparam int TAIL_BASE = 4;
  localparam int BACKOFF_SHIFT = 5;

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
  // dec needs no synchroniser: the comparator decides on STROBE, two clocks
  // before the sampling edge.
  assign decide       = windows_on & (count == 4'd7);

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

  // SAR step length: bits 5 to 0 get 1, 1, 2, 2, 3 and 4 windows
  logic [5:0] trial;
  logic [1:0] step_window;
  logic [1:0] step_last;
  logic       crossed;
  logic       searching;

  always_comb
    case (trial)
      6'b100000, 6'b010000: step_last = 2'd0;
      6'b001000, 6'b000100: step_last = 2'd1;
      6'b000010:            step_last = 2'd2;
      default:              step_last = 2'd3;
    endcase

  // A step clears its bit if any of its windows crossed.
  logic       crossed_now;
  logic [5:0] resolved;

  assign crossed_now = crossed | dec;
  assign resolved    = crossed_now ? (code & ~trial) : code;

  // back-off and plausibility
  logic [6:0] tail_rounded;
  logic [2:0] margin;
  logic       underflow;
  logic [5:0] backed;
  logic       too_low;
  logic       too_high;
  logic [5:0] final_code;
  logic       final_error;

  assign tail_rounded = {1'b0, resolved} + 7'(TAIL_BASE + (1 << (BACKOFF_SHIFT - 1)));
  assign margin       = 3'(tail_rounded >> BACKOFF_SHIFT);
  assign underflow    = {3'b000, margin} > resolved;
  assign backed       = underflow ? 6'd0 : resolved - {3'b000, margin};
  assign too_low      = backed < 6'(CODE_MIN);
  assign too_high     = backed > 6'(CODE_MAX);
  assign final_code   = too_low ? 6'(CODE_MIN) : (too_high ? 6'(CODE_MAX) : backed);
  assign final_error  = (resolved == 6'd0) | (resolved == 6'd63) | underflow | too_low | too_high;

  logic search_error;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code         <= 6'b100000;
      trial        <= 6'b100000;
      step_window  <= 2'd0;
      crossed      <= 1'b0;
      searching    <= 1'b1;
      search_error <= 1'b0;
      done         <= 1'b0;
      calerr       <= 1'b0;
    end else begin
      if (decide && searching) begin
        if (step_window != step_last) begin
          step_window <= step_window + 2'd1;
          crossed     <= crossed_now;
        end else if (!trial[0]) begin
          code        <= resolved | (trial >> 1);
          trial       <= trial >> 1;
          step_window <= 2'd0;
          crossed     <= 1'b0;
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
  logic [1:0] start_votes;
  logic [2:0] bit_votes;
  logic       bit_value;
  logic       bit_ready;

  // history[2] is the first window of the four, dec the last
  assign start_votes = 2'(history[1]) + 2'(history[0]) + 2'(dec);
  assign bit_votes   = 3'(history[2]) + 3'(history[1]) + 3'(history[0]) + 3'(dec);
  assign bit_ready   = in_frame && frame_window[1:0] == 2'd3 && frame_window != 6'd3;

  // With one edge window wrong a bit has 3 or 1 ones. A tie of 2 is decided
  // by the two middle windows, which never share a transmitter edge.
  assign bit_value = bit_votes >= 3'd3 || (bit_votes == 3'd2 && history[1] && history[0]);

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
          if (frame_window == 6'd3 && start_votes < 2'd2) in_frame <= 1'b0;
          if (frame_window == 6'd35) in_frame <= 1'b0;
        end

        if (bit_ready) data <= bit_value;
      end
    end

endmodule
