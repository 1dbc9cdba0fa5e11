module strong_bufx4f_r_line (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(side), .C(n1), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(side), .B(n1), .Y(out2));
  MAJx2_ASAP7_75t_R u4 (.A(side), .B(side), .C(n1), .Y(out3));
endmodule
