module pi_bufx4f_250r_80f (in, out);
  input in;
  output out;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(out));
endmodule
