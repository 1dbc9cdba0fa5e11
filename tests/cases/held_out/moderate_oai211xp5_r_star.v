module moderate_oai211xp5_r_star (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  OAI211xp5_ASAP7_75t_R u1 (.A1(in), .A2(side), .B(side), .C(side), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(side), .C(n1), .Y(out1));
  AOI22xp5_ASAP7_75t_R u3 (.A1(side), .A2(side), .B1(side), .B2(n1), .Y(out2));
  XNOR2xp5_ASAP7_75t_R u4 (.A(side), .B(n1), .Y(out3));
endmodule
