module moderate_invx1_r_rise_fall (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(side), .B(side), .C(n1), .Y(out1));
  INVx1_ASAP7_75t_R u3 (.A(n1), .Y(out2));
endmodule
