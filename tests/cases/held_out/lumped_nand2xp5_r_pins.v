module lumped_nand2xp5_r_pins (in, side, out1, out2, out3, out4, out5);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  wire n1;

  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(side), .C(n1), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(side), .B(n1), .Y(out2));
  MAJx2_ASAP7_75t_R u4 (.A(side), .B(n1), .C(side), .Y(out3));
  NAND2xp5_ASAP7_75t_R u5 (.A(n1), .B(side), .Y(out4));
  MAJx2_ASAP7_75t_R u6 (.A(n1), .B(side), .C(side), .Y(out5));
endmodule
