module moderate_majx2_r_branch (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  MAJx2_ASAP7_75t_R u1 (.A(in), .B(side), .C(side), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out1));
  NAND2xp5_ASAP7_75t_R u3 (.A(side), .B(n1), .Y(out2));
endmodule
