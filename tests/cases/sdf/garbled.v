// A stray character in an instance
module top (a, pad);
  input a;
  output pad;

  sg13g2_IOPadOut30mA out (.c2p(a), @ .pad(pad));
endmodule
