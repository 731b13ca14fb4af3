// Ports connected by position
module top (a, pad);
  input a;
  output pad;

  sg13g2_IOPadOut30mA out (a, pad);
endmodule
