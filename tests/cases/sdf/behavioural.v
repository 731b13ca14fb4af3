// A register beside the pad
module top (clock, a, pad);
  input clock, a;
  output pad;
  reg q;

  always @(posedge clock) q <= a;
  sg13g2_IOPadOut30mA out (.c2p(q), .pad(pad));
endmodule
