module strong_aoi22xp5_sl_star (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  AOI22xp5_ASAP7_75t_SL u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  INVx1_ASAP7_75t_SL u2 (.A(n1), .Y(out1));
  OAI211xp5_ASAP7_75t_SL u3 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out2));
  OAI211xp5_ASAP7_75t_SL u4 (.A1(side), .A2(side), .B(n1), .C(side), .Y(out3));
endmodule
