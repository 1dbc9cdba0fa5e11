module moderate_invx1_sl_rise_fall (in, side, out1);
  input in;
  input side;
  output out1;
  wire n1;

  INVx1_ASAP7_75t_SL u1 (.A(in), .Y(n1));
  BUFx4f_ASAP7_75t_SL u2 (.A(n1), .Y(out1));
endmodule
