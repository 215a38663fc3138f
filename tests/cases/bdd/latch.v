// A latch from an incomplete assignment, which urmux bdd must refuse
module latch (
    input      en,
    input      d,
    output reg q
);
  always @* if (en) q = d;
endmodule
