module moderate_nand2xp5_r_line (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(side), .C(n1), .Y(out));
endmodule
