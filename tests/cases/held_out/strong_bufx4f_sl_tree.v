module strong_bufx4f_sl_tree (in, side, out1, out2, out3, out4);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  wire n1;

  BUFx4f_ASAP7_75t_SL u1 (.A(in), .Y(n1));
  OAI211xp5_ASAP7_75t_SL u2 (.A1(side), .A2(side), .B(n1), .C(side), .Y(out1));
  AOI22xp5_ASAP7_75t_SL u3 (.A1(n1), .A2(side), .B1(side), .B2(side), .Y(out2));
  XNOR2xp5_ASAP7_75t_SL u4 (.A(side), .B(n1), .Y(out3));
  NAND2xp5_ASAP7_75t_SL u5 (.A(side), .B(n1), .Y(out4));
endmodule
