// Small design of the readers row: a 4-bit counter with a synchronous reset, whose outputs are
// three-state and driven while drive is high.
module counter (
  input clk,
  input reset,
  input enable,
  input drive,
  output [3:0] count
);
  reg [3:0] value;

  always @(posedge clk)
    if (reset)
      value <= 4'd0;
    else if (enable)
      value <= value + 4'd1;

  // Primitives rather than a 'bz assign, which the Verilog frontend warns about
  bufif1 driver0 (count[0], value[0], drive);
  bufif1 driver1 (count[1], value[1], drive);
  bufif1 driver2 (count[2], value[2], drive);
  bufif1 driver3 (count[3], value[3], drive);
endmodule
