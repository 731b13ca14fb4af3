// A wrapper that takes the name of a pad cell
module sg13g2_IOPadOut30mA (c2p, pad);
  input c2p;
  output pad;

  sg13g2_IOPadOut16mA inner (.c2p(c2p), .pad(pad));
endmodule

module top (a, pad);
  input a;
  output pad;

  sg13g2_IOPadOut30mA out (.c2p(a), .pad(pad));
endmodule
