module strong_xnor2xp5_l_branch (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  XNOR2xp5_ASAP7_75t_L u1 (.A(in), .B(side), .Y(n1));
  INVx1_ASAP7_75t_L u2 (.A(n1), .Y(out1));
  MAJx2_ASAP7_75t_L u3 (.A(n1), .B(side), .C(side), .Y(out2));
endmodule
