module moderate_majx2_sl_coupling (in, in2, side, out1, out2, out3);
  input in;
  input in2;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;
  wire n2;

  MAJx2_ASAP7_75t_SL u1 (.A(in), .B(side), .C(side), .Y(n1));
  NAND2xp5_ASAP7_75t_SL u2 (.A(n1), .B(side), .Y(out1));
  INVx1_ASAP7_75t_SL u3 (.A(n1), .Y(out2));
  XNOR2xp5_ASAP7_75t_SL u4 (.A(in2), .B(side), .Y(n2));
  MAJx2_ASAP7_75t_SL u5 (.A(side), .B(n2), .C(side), .Y(out3));
endmodule
