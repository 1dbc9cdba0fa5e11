module strong_invx1_r_star (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(n1), .B(side), .C(side), .Y(out1));
  OAI211xp5_ASAP7_75t_R u3 (.A1(side), .A2(side), .B(n1), .C(side), .Y(out2));
  INVx1_ASAP7_75t_R u4 (.A(n1), .Y(out3));
endmodule
