// ebrix_sc7t__fill_2: filler; no logic.
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__fill_2 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
`endcelldefine
