// One output pad between a core input and the board
module pushout_path (c2p, pad);
  input c2p;
  output pad;

  sg13g2_IOPadTriOut16mA driver (.c2p(c2p), .c2p_en(1'b1), .pad(pad));
endmodule
