// ebrix_sc7t__buf_2: X = A
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__buf_2 (A, X, VPWR, VGND);
  input A;
  output X;
  inout VPWR;
  inout VGND;
  assign X = A;
endmodule
`endcelldefine
