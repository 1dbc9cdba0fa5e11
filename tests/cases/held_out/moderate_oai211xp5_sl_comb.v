module moderate_oai211xp5_sl_comb (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  OAI211xp5_ASAP7_75t_SL u1 (.A1(in), .A2(side), .B(side), .C(side), .Y(n1));
  INVx1_ASAP7_75t_SL u2 (.A(n1), .Y(out1));
  NAND2xp5_ASAP7_75t_SL u3 (.A(side), .B(n1), .Y(out2));
endmodule
