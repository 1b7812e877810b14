// Stand-in for the logic bench with one failed check
module pufra_cal_bench;
  initial begin
    $display("FAIL 10.000 ns search: window 3 at code 20, not 22");
    $display("group search: 14 checks, 1 failed");
    $display("group backoff: 3 checks, 0 failed");
    $display("failures = 1");
    $finish;
  end
endmodule
