module moderate_bufx4f_line (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(n1), .B(side), .Y(out2));
endmodule
