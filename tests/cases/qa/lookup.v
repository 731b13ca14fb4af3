// Test design for the OpenSTA lookup case of the core gate row
module top (a, y);
  input a;
  output y;
  stretch u1 (.A(a), .Y(y));
endmodule
