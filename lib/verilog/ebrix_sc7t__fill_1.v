// ebrix_sc7t__fill_1: filler; no logic.
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__fill_1 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
`endcelldefine
