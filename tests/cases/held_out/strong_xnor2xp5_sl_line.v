module strong_xnor2xp5_sl_line (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  XNOR2xp5_ASAP7_75t_SL u1 (.A(in), .B(side), .Y(n1));
  MAJx2_ASAP7_75t_SL u2 (.A(side), .B(n1), .C(side), .Y(out1));
  MAJx2_ASAP7_75t_SL u3 (.A(side), .B(n1), .C(side), .Y(out2));
  NAND2xp5_ASAP7_75t_SL u4 (.A(n1), .B(side), .Y(out3));
endmodule
