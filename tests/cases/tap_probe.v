// one inverter, so that the probe floorplan has a design to link
module probe (a, y);
  input a;
  output y;
  urmux_inv_1 u0 (.A(a), .Y(y));
endmodule
