// ebrix_sc7t__tap_1: well and substrate tie; no logic.
`timescale 1ns / 1ps
`celldefine
module ebrix_sc7t__tap_1 (VPWR, VGND);
  inout VPWR;
  inout VGND;
endmodule
`endcelldefine
