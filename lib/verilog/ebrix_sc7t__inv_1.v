// ebrix_sc7t__inv_1: Y = !A
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__inv_1 (A, Y, VPWR, VGND);
  input A;
  output Y;
  inout VPWR;
  inout VGND;
  assign Y = ~A;
endmodule
`endcelldefine
