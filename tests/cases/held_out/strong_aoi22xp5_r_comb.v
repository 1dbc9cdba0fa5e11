module strong_aoi22xp5_r_comb (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  AOI22xp5_ASAP7_75t_R u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  XNOR2xp5_ASAP7_75t_R u2 (.A(n1), .B(side), .Y(out1));
  MAJx2_ASAP7_75t_R u3 (.A(side), .B(side), .C(n1), .Y(out2));
endmodule
