// A block comment that runs to the end
module top (a, pad);
  input a;
  output pad;

  /* sg13g2_IOPadOut30mA out (.c2p(a), .pad(pad));
endmodule
