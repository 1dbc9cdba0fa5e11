module xnor2xp5_invx1 (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  XNOR2xp5_ASAP7_75t_R u1 (.B(in), .A(side), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));
endmodule
