// A registered AND gate, which urmux bdd must refuse
module flipflop (
    input      clk,
    input      a,
    input      b,
    output reg q
);
  always @(posedge clk) q <= a & b;
endmodule
