module fax1_con_equal (a, b, ci, sn_out, con_out);
  input a;
  input b;
  input ci;
  output sn_out;
  output con_out;
  wire sn;
  wire con;

  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(ci), .CON(con), .SN(sn));
  INVx1_ASAP7_75t_R u2 (.A(sn), .Y(sn_out));
  INVx1_ASAP7_75t_R u3 (.A(con), .Y(con_out));
endmodule
