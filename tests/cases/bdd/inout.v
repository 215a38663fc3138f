// A bidirectional port, which urmux bdd must refuse as a tri-state
module inout_port (
    inout  a,
    output y
);
  assign y = a;
endmodule
