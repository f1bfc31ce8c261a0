module async_bounds (clk, d, rstn, setn, q);
  input clk;
  input d;
  input rstn;
  input setn;
  output q;
  wire n1;

  DFFASRHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(d), .RESETN(rstn), .SETN(setn), .QN(n1));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(n1), .QN(q));
endmodule
