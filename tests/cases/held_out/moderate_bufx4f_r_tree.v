module moderate_bufx4f_r_tree (in, side, out1, out2, out3, out4);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  wire n1;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  OAI211xp5_ASAP7_75t_R u2 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(n1), .B(side), .Y(out2));
  MAJx2_ASAP7_75t_R u4 (.A(side), .B(n1), .C(side), .Y(out3));
  INVx1_ASAP7_75t_R u5 (.A(n1), .Y(out4));
endmodule
