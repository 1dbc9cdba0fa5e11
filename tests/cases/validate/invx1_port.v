module invx1_port (in, out);
  input in;
  output out;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(out));
endmodule
