// Three output pads and an input pad, one of them one level down under an escaped name
module ring (c2p, pad);
  input c2p;
  output pad;

  sg13g2_IOPadOut30mA \out[0]  (.c2p(c2p), .pad(pad));
endmodule

(* top = 1 *)
module pads (a, b, en, pad_a, pad_b, pad_c, pad_in, p2c);
  input a, b, en;
  output pad_a, pad_b, pad_c;
  inout pad_in;
  output p2c;
  wire [1:0] data;

  /* bus bits named as a netlist writer names them */
  assign data = {b, a};

  sg13g2_IOPadTriOut16mA tri_a (.c2p(data[0]), .c2p_en(en), .pad(pad_a));
  sg13g2_IOPadTriOut16mA tri_b (.c2p(data[1]), .c2p_en(en), .pad(pad_b));
  ring \ring/c  (.c2p(a), .pad(pad_c));
  sg13g2_IOPadIn receiver (.pad(pad_in), .p2c(p2c));
endmodule
