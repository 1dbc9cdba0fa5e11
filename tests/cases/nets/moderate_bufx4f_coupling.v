module moderate_bufx4f_coupling (in, in2, out, out2);
  input in;
  input in2;
  output out;
  output out2;
  wire n1;
  wire n2;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out));
  INVx1_ASAP7_75t_R u3 (.A(in2), .Y(n2));
  INVx1_ASAP7_75t_R u4 (.A(n2), .Y(out2));
endmodule
