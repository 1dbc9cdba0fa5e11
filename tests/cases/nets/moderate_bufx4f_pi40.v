module moderate_bufx4f_pi40 (in, out);
  input in;
  output out;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(out));
endmodule
