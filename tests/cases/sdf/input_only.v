// An input pad alone
module top (pad, p2c);
  inout pad;
  output p2c;

  sg13g2_IOPadIn receiver (.pad(pad), .p2c(p2c));
endmodule
