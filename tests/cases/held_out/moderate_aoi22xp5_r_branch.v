module moderate_aoi22xp5_r_branch (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  AOI22xp5_ASAP7_75t_R u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  AOI22xp5_ASAP7_75t_R u2 (.A1(side), .A2(side), .B1(n1), .B2(side), .Y(out1));
  OAI211xp5_ASAP7_75t_R u3 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out2));
endmodule
