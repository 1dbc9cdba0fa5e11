module strong_invx1_sl_ladder (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  INVx1_ASAP7_75t_SL u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_SL u2 (.A(n1), .Y(out1));
  INVx1_ASAP7_75t_SL u3 (.A(n1), .Y(out2));
endmodule
