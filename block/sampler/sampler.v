// the flow keeps the instantiated inv_1, buf_2 and tie_1 cells (keep.tcl); the registers are
// inferred and map to dff_ppc_1
module sampler (
  input            clk,
  input      [7:0] d,
  output reg [7:0] q,
  output reg [3:0] e,
  output reg [1:0] id
);
  reg [7:0] sample;
  always @(posedge clk)
    sample <= d;

  // inverted in reversed bit order, so that the wires cross
  wire [7:0] inverted;
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : invert
      ebrix_sc7t__inv_1 gate (.A(sample[7 - i]), .Y(inverted[i]));
    end
  endgenerate

  // one buffer drives four inverters, so that its net has a fanout of four
  wire spread;
  wire [3:0] echo;
  ebrix_sc7t__buf_2 fanout (.A(sample[0]), .X(spread));
  generate
    for (i = 0; i < 4; i = i + 1) begin : copy
      ebrix_sc7t__inv_1 gate (.A(spread), .Y(echo[i]));
    end
  endgenerate

  // both levels of the tie cell go to register inputs
  wire high;
  wire low;
  ebrix_sc7t__tie_1 level (.HI(high), .LO(low));

  always @(posedge clk) begin
    q <= inverted;
    e <= echo;
    id <= {high, low};
  end
endmodule
