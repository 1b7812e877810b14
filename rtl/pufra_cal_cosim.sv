`timescale 1ns / 1ps

// d_cosim wrapper of pufra_cal with one input and one output vector
//
// ngspice gives the first node of an instance's bus to the vector's MSB, so
// an instance lists its nodes from the top bit down:
//   a_cal [en dec clk] [calm calerr done dvalid data strobe rst q code5 code4 code3 code2 code1 code0] cal
//   .model cal d_cosim simulation="ivlng" sim_args=["build/rtl/pufra_cal.vvp"]
//
// | Bit       | Signal    |
// |-----------|-----------|
// | din[2]    | en        |
// | din[1]    | dec       |
// | din[0]    | clk       |
// | dout[13]  | calm      |
// | dout[12]  | calerr    |
// | dout[11]  | done      |
// | dout[10]  | dvalid    |
// | dout[9]   | data      |
// | dout[8]   | strobe    |
// | dout[7]   | rst       |
// | dout[6]   | q         |
// | dout[5:0] | code[5:0] |
module pufra_cal_cosim (
    input  wire [2:0]  din,
    output wire [13:0] dout
);

  pufra_cal cal (
      .clk   (din[0]),
      .en    (din[2]),
      .dec   (din[1]),
      .code  (dout[5:0]),
      .q     (dout[6]),
      .rst   (dout[7]),
      .strobe(dout[8]),
      .calm  (dout[13]),
      .data  (dout[9]),
      .dvalid(dout[10]),
      .done  (dout[11]),
      .calerr(dout[12])
  );

endmodule
