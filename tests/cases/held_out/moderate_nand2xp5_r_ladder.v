module moderate_nand2xp5_r_ladder (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(side), .B(n1), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(n1), .B(side), .Y(out2));
endmodule
