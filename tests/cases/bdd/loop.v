// Two gates in a combinational loop, which urmux bdd must refuse
module loop (
    input  a,
    input  b,
    output y
);
  wire p, q;
  assign p = a & q;
  assign q = b | p;
  assign y = q;
endmodule
