module strong_bufx4f_l_star (in, side, out1, out2, out3, out4);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  wire n1;

  BUFx4f_ASAP7_75t_L u1 (.A(in), .Y(n1));
  OAI211xp5_ASAP7_75t_L u2 (.A1(side), .A2(side), .B(side), .C(n1), .Y(out1));
  AOI22xp5_ASAP7_75t_L u3 (.A1(side), .A2(n1), .B1(side), .B2(side), .Y(out2));
  MAJx2_ASAP7_75t_L u4 (.A(side), .B(side), .C(n1), .Y(out3));
  MAJx2_ASAP7_75t_L u5 (.A(side), .B(n1), .C(side), .Y(out4));
endmodule
