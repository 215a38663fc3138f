// An output left undefined, which urmux bdd must refuse
module undefined (
    input  a,
    output y,
    output z
);
  assign y = a;
  assign z = 1'bx;
endmodule
