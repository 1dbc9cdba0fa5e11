module moderate_aoi22xp5_l_tree (in, side, out1, out2, out3, out4);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  wire n1;

  AOI22xp5_ASAP7_75t_L u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  AOI22xp5_ASAP7_75t_L u2 (.A1(n1), .A2(side), .B1(side), .B2(side), .Y(out1));
  BUFx4f_ASAP7_75t_L u3 (.A(n1), .Y(out2));
  MAJx2_ASAP7_75t_L u4 (.A(side), .B(n1), .C(side), .Y(out3));
  MAJx2_ASAP7_75t_L u5 (.A(side), .B(side), .C(n1), .Y(out4));
endmodule
