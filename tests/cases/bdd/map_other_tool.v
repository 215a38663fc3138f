/* a netlist that another tool wrote */
module and2 (x0, x1, f);
  input x0, x1;
  output f;
  sg13g2_and2_1 g0 (.A(x0), .B(x1), .X(f));
endmodule
