module moderate_bufx4f_tree (in, side, out1, out2, out3, out4);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  wire n1;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(side), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(n1), .B(side), .Y(out2));
  OAI211xp5_ASAP7_75t_R u4 (.A1(side), .A2(side), .B(n1), .C(side), .Y(out3));
  OAI211xp5_ASAP7_75t_R u5 (.A1(side), .A2(side), .B(side), .C(n1), .Y(out4));
endmodule
