// An expression cut off after its operator
module garbled_sv (
    input  logic a,
    output logic y
);
  assign y = a &;
endmodule
