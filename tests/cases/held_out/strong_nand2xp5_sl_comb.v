module strong_nand2xp5_sl_comb (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  NAND2xp5_ASAP7_75t_SL u1 (.A(in), .B(side), .Y(n1));
  AOI22xp5_ASAP7_75t_SL u2 (.A1(side), .A2(n1), .B1(side), .B2(side), .Y(out1));
  OAI211xp5_ASAP7_75t_SL u3 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out2));
endmodule
