`timescale 1ns / 1ps

// Reset test of pufra_cal: from an unknown start, every output must be known once en has been low
module pufra_cal_reset;

  localparam real CLOCK_PERIOD = 31.25;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic dec = 1'bx;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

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

  // count unknown outputs, one for each output and sample
  bit armed = 0;
  int samples = 0;
  int unknown_outputs = 0;

  task automatic sample();
    logic [13:0] outputs;
    int unknown;
    outputs = {calm, calerr, done, dvalid, data, strobe, rst, q, code};
    unknown = 0;
    for (int i = 6; i < 14; i++) unknown += $isunknown(outputs[i]);
    unknown += $isunknown(code);
    if (unknown > 0 && unknown_outputs < SHOWN)
      $display("unknown output at %0.3f ns: code %b q %b rst %b strobe %b calm %b data %b dvalid %b done %b calerr %b",
               $realtime, code, q, rst, strobe, calm, data, dvalid, done, calerr);
    unknown_outputs += unknown;
    samples++;
  endtask

  always @(clk) if (armed) #1 sample();

  always @(en) if (armed) #0.5 sample();

  // Comparator: a known decision from just after STROBE rises to just after
  // it falls, unknown otherwise. It crosses above code 30 in calibration and
  // then repeats a frame of a start bit and alternating bits.
  localparam logic [35:0] FRAME = {4'b1111, {4{8'b11110000}}};
  int window = 0;
  int calibrations = 0;
  int bits = 0;

  always @(posedge strobe) begin
    #1;
    if (!done) dec = code > 6'd30;
    else dec = FRAME[35 - window % 36];
    window++;
  end

  always @(negedge strobe) #2 dec = 1'bx;

  always @(posedge done) calibrations++;

  always @(posedge dvalid) bits++;

  initial begin
    // unknown state, en unknown
    repeat (5) @(posedge clk);

    #7.7 en = 1'b0;
    armed = 1;
    repeat (8) @(posedge clk);

    // a whole calibration and two frames
    #9.4 en = 1'b1;
    wait (done === 1'b1);
    window = 0;
    repeat (80 * 16) @(posedge clk);

    // en dropped mid-frame, then mid-calibration
    #3.1 en = 1'b0;
    repeat (3) @(posedge clk);
    #12.5 en = 1'b1;
    repeat (5 * 16 + 9) @(posedge clk);
    #20.2 en = 1'b0;
    repeat (2) @(posedge clk);
    #1.6 en = 1'b1;
    wait (done === 1'b1);
    window = 0;
    repeat (40 * 16) @(posedge clk);
    #4.4 en = 1'b0;
    repeat (4) @(posedge clk);

    $display("reset test: %0d samples, %0d calibrations, %0d bits received", samples, calibrations, bits);
    if (calibrations != 2 || bits < 16) $display("ERROR: the reset test did not run the logic through calibration and reception");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Stop a hung test without an unknown_outputs line, so that it cannot pass.
  initial begin
    #1.0e6;
    $display("reset test stopped at the time limit");
    $finish;
  end

endmodule
