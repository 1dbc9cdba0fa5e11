module strong_invx1_l_comb (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  INVx1_ASAP7_75t_L u1 (.A(in), .Y(n1));
  AOI22xp5_ASAP7_75t_L u2 (.A1(side), .A2(side), .B1(side), .B2(n1), .Y(out1));
  MAJx2_ASAP7_75t_L u3 (.A(side), .B(n1), .C(side), .Y(out2));
endmodule
