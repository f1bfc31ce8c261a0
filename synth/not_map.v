// The generic inverter that dfflibmap leaves after a flop with only QN,
// as the kit's INVx1.
module \$_NOT_ (A, Y);
  input A;
  output Y;
  INVx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
