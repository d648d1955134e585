// ebrix_sc7t__buf_2: X = A
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__buf_2 (A, X, VPWR, VGND);
  input A;
  output X;
  inout VPWR;
  inout VGND;
  assign X = A;
  // rise and fall delays of X from the tt_025C_1v80 Liberty at input slew 0.1225 ns and load 0.0095 pF
  specify
    (A => X) = (0.155, 0.184);
  endspecify
endmodule
`endcelldefine
