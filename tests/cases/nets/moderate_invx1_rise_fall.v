module moderate_invx1_rise_fall (in, side, out1, out2, out3, out4, out5);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(n1), .C(side), .Y(out1));
  MAJx2_ASAP7_75t_R u3 (.A(side), .B(n1), .C(side), .Y(out2));
  MAJx2_ASAP7_75t_R u4 (.A(side), .B(n1), .C(side), .Y(out3));
  NAND2xp5_ASAP7_75t_R u5 (.A(n1), .B(side), .Y(out4));
  NAND2xp5_ASAP7_75t_R u6 (.A(n1), .B(side), .Y(out5));
endmodule
