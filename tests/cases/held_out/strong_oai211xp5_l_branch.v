module strong_oai211xp5_l_branch (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  OAI211xp5_ASAP7_75t_L u1 (.A1(in), .A2(side), .B(side), .C(side), .Y(n1));
  INVx1_ASAP7_75t_L u2 (.A(n1), .Y(out1));
  OAI211xp5_ASAP7_75t_L u3 (.A1(n1), .A2(side), .B(side), .C(side), .Y(out2));
endmodule
