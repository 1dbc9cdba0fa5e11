module moderate_bufx4f_sl_branch (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  BUFx4f_ASAP7_75t_SL u1 (.A(in), .Y(n1));
  AOI22xp5_ASAP7_75t_SL u2 (.A1(side), .A2(side), .B1(n1), .B2(side), .Y(out1));
  INVx1_ASAP7_75t_SL u3 (.A(n1), .Y(out2));
  AOI22xp5_ASAP7_75t_SL u4 (.A1(side), .A2(side), .B1(side), .B2(n1), .Y(out3));
endmodule
