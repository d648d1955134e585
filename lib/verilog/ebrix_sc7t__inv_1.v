// ebrix_sc7t__inv_1: Y = !A
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__inv_1 (A, Y, VPWR, VGND);
  input A;
  output Y;
  inout VPWR;
  inout VGND;
  assign Y = ~A;
  // rise and fall delays of Y from the tt_025C_1v80 Liberty at input slew 0.1225 ns and load 0.0095 pF
  specify
    (A => Y) = (0.162, 0.095);
  endspecify
endmodule
`endcelldefine
