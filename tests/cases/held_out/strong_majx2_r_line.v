module strong_majx2_r_line (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  MAJx2_ASAP7_75t_R u1 (.A(in), .B(side), .C(side), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(side), .Y(out));
endmodule
