// combinational until the library has a flip-flop; the SDC times its ports on a virtual clock
module sampler (
  input  [15:0] d,
  output [15:0] q,
  output [15:0] e,
  output [3:0]  id
);
  // inverted in reversed bit order, so that the wires cross
  genvar i;
  generate
    for (i = 0; i < 16; i = i + 1) begin : invert
      assign q[i] = ~d[15 - i];
    end
  endgenerate

  assign e = d;
  assign id = 4'b1010;
endmodule
