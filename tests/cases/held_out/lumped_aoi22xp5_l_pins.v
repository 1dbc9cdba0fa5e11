module lumped_aoi22xp5_l_pins (in, side, out1, out2, out3, out4, out5, out6);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  output out6;
  wire n1;

  AOI22xp5_ASAP7_75t_L u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  MAJx2_ASAP7_75t_L u2 (.A(n1), .B(side), .C(side), .Y(out1));
  NAND2xp5_ASAP7_75t_L u3 (.A(side), .B(n1), .Y(out2));
  MAJx2_ASAP7_75t_L u4 (.A(side), .B(side), .C(n1), .Y(out3));
  NAND2xp5_ASAP7_75t_L u5 (.A(side), .B(n1), .Y(out4));
  MAJx2_ASAP7_75t_L u6 (.A(n1), .B(side), .C(side), .Y(out5));
  NAND2xp5_ASAP7_75t_L u7 (.A(n1), .B(side), .Y(out6));
endmodule
