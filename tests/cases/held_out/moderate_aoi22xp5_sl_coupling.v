module moderate_aoi22xp5_sl_coupling (in, in2, side, out1, out2, out3);
  input in;
  input in2;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;
  wire n2;

  AOI22xp5_ASAP7_75t_SL u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  INVx1_ASAP7_75t_SL u2 (.A(n1), .Y(out1));
  MAJx2_ASAP7_75t_SL u3 (.A(side), .B(side), .C(n1), .Y(out2));
  NAND2xp5_ASAP7_75t_SL u4 (.A(in2), .B(side), .Y(n2));
  BUFx4f_ASAP7_75t_SL u5 (.A(n2), .Y(out3));
endmodule
