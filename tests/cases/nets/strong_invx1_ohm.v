module strong_invx1_ohm (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(side), .B(n1), .Y(out));
endmodule
