// ebrix_sc7t__tie_1: HI = 1, LO = 0
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__tie_1 (HI, LO, VPWR, VGND);
  output HI;
  output LO;
  inout VPWR;
  inout VGND;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
