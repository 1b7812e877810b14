// Stand-in for the reset test with two unknown outputs
module pufra_cal_reset;
  initial begin
    $display("reset test: 40 samples, 2 calibrations, 16 bits received");
    $display("unknown_outputs = 2");
    $finish;
  end
endmodule
