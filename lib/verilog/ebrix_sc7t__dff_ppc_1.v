// ebrix_sc7t__dff_ppc_1: Q = D at each rise of CLK
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__dff_ppc_1 (D, CLK, Q, VPWR, VGND);
  input D;
  input CLK;
  output Q;
  inout VPWR;
  inout VGND;
  reg Q;
  always @(posedge CLK)
    Q <= D;
  // no specify block yet: the delays come with the cell's Liberty
endmodule
`endcelldefine
