module lumped_xnor2xp5_sl_pins (in, side, out1, out2, out3, out4, out5);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  wire n1;

  XNOR2xp5_ASAP7_75t_SL u1 (.A(in), .B(side), .Y(n1));
  MAJx2_ASAP7_75t_SL u2 (.A(n1), .B(side), .C(side), .Y(out1));
  NAND2xp5_ASAP7_75t_SL u3 (.A(n1), .B(side), .Y(out2));
  MAJx2_ASAP7_75t_SL u4 (.A(side), .B(side), .C(n1), .Y(out3));
  NAND2xp5_ASAP7_75t_SL u5 (.A(n1), .B(side), .Y(out4));
  MAJx2_ASAP7_75t_SL u6 (.A(side), .B(n1), .C(side), .Y(out5));
endmodule
