module moderate_majx2_l_star (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  MAJx2_ASAP7_75t_L u1 (.A(in), .B(side), .C(side), .Y(n1));
  MAJx2_ASAP7_75t_L u2 (.A(side), .B(side), .C(n1), .Y(out1));
  OAI211xp5_ASAP7_75t_L u3 (.A1(side), .A2(side), .B(n1), .C(side), .Y(out2));
  INVx1_ASAP7_75t_L u4 (.A(n1), .Y(out3));
endmodule
