// A tri-state driver, which urmux bdd must refuse
module tristate (
    input  a,
    input  en,
    output y
);
  assign y = en ? a : 1'bz;
endmodule
