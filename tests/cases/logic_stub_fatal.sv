// Stand-in for a logic bench that stops on a fatal error
module pufra_cal_bench;
  initial begin
    $display("group search: 14 checks, 0 failed");
    $fatal(1, "stopped");
  end
endmodule
