// Two modules that hold each other under a top
module top (a, pad);
  input a;
  output pad;

  outer u (.a(a), .pad(pad));
endmodule

module outer (a, pad);
  input a;
  output pad;

  inner u (.a(a), .pad(pad));
endmodule

module inner (a, pad);
  input a;
  output pad;

  outer u (.a(a), .pad(pad));
endmodule
