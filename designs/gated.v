// A flop, a latch and a bank of flops with a shared enable, which Yosys
// gates with an integrated clock gate.
module gated (clk, en, g, d, q_en, q_lat, q_ff);
  input clk;
  input en;
  input g;
  input [3:0] d;
  output reg [3:0] q_en;
  output reg q_lat;
  output reg q_ff;

  always @(posedge clk)
    if (en)
      q_en <= d;

  always @*
    if (g)
      q_lat = d[0];

  always @(posedge clk)
    q_ff <= d[1];
endmodule
