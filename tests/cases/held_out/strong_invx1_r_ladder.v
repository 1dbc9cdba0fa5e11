module strong_invx1_r_ladder (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(n1), .C(side), .Y(out));
endmodule
