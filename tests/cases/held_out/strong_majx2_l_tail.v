module strong_majx2_l_tail (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  MAJx2_ASAP7_75t_L u1 (.A(in), .B(side), .C(side), .Y(n1));
  BUFx4f_ASAP7_75t_L u2 (.A(n1), .Y(out));
endmodule
