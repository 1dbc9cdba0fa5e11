module strong_xnor2xp5_r_comb (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  XNOR2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(n1), .C(side), .Y(out1));
  BUFx4f_ASAP7_75t_R u3 (.A(n1), .Y(out2));
endmodule
