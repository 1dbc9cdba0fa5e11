module open_output (a, b, ci, sn, out);
  input a;
  input b;
  input ci;
  output sn;
  output out;
  wire con;

  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(ci), .CON(con), .SN(sn));
  INVx1_ASAP7_75t_R u2 (.A(con), .Y(out));
endmodule
