module strong_bufx4f_l_ladder (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  BUFx4f_ASAP7_75t_L u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_L u2 (.A(n1), .B(side), .C(side), .Y(out1));
  MAJx2_ASAP7_75t_L u3 (.A(n1), .B(side), .C(side), .Y(out2));
endmodule
