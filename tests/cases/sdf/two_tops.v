// Two modules, neither of them instantiated
module left (a, pad);
  input a;
  output pad;

  sg13g2_IOPadOut30mA out (.c2p(a), .pad(pad));
endmodule

module right (a, pad);
  input a;
  output pad;

  sg13g2_IOPadOut30mA out (.c2p(a), .pad(pad));
endmodule
