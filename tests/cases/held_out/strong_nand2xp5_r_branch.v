module strong_nand2xp5_r_branch (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));
  AOI22xp5_ASAP7_75t_R u2 (.A1(side), .A2(side), .B1(side), .B2(n1), .Y(out1));
  BUFx4f_ASAP7_75t_R u3 (.A(n1), .Y(out2));
  MAJx2_ASAP7_75t_R u4 (.A(side), .B(side), .C(n1), .Y(out3));
endmodule
