// Buses declared high to low, low to high and from an offset, a constant output and an unused input
module bus_ranges (
    input  [0:1] p,
    input  [4:2] q,
    input        unused,
    output [0:2] r,
    output [3:1] t
);
  assign r = {p[0] & q[4], p[1] | q[2], 1'b1};
  assign t = {q[3] ^ p[1], ~q[2], p[0]};
endmodule
