module worked_example (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));
endmodule
