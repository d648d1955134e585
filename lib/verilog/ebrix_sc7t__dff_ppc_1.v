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
  // from the tt_025C_1v80 Liberty: clock-to-Q at CLK slew 0.1225 ns and load 0.0095 pF; setup and hold
  // the larger of D rising and falling at CLK and D slews of 0.5 ns
  specify
    (posedge CLK => (Q +: D)) = (0.441, 0.377);
    $setuphold(posedge CLK, D, 0.165, 0.238);
  endspecify
endmodule
`endcelldefine
