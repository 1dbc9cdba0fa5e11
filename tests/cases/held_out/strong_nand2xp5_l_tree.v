module strong_nand2xp5_l_tree (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  NAND2xp5_ASAP7_75t_L u1 (.A(in), .B(side), .Y(n1));
  OAI211xp5_ASAP7_75t_L u2 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out1));
  AOI22xp5_ASAP7_75t_L u3 (.A1(side), .A2(side), .B1(n1), .B2(side), .Y(out2));
  XNOR2xp5_ASAP7_75t_L u4 (.A(n1), .B(side), .Y(out3));
endmodule
