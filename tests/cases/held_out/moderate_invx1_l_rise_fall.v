module moderate_invx1_l_rise_fall (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  INVx1_ASAP7_75t_L u1 (.A(in), .Y(n1));
  NAND2xp5_ASAP7_75t_L u2 (.A(n1), .B(side), .Y(out1));
  OAI211xp5_ASAP7_75t_L u3 (.A1(side), .A2(side), .B(side), .C(n1), .Y(out2));
endmodule
