// 4-to-1 multiplexer written as a case statement
module mux4 (
    input  logic [3:0] d,
    input  logic [1:0] s,
    output logic       y
);
  always_comb begin
    case (s)
      2'd0: y = d[0];
      2'd1: y = d[1];
      2'd2: y = d[2];
      2'd3: y = d[3];
    endcase
  end
endmodule
