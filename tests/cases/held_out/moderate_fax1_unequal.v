module moderate_fax1_unequal (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;
  wire n2;

  FAx1_ASAP7_75t_R u1 (.A(in), .B(side), .CI(side), .CON(n1), .SN(n2));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out1));
  MAJx2_ASAP7_75t_R u3 (.A(side), .B(side), .C(n1), .Y(out2));
  INVx1_ASAP7_75t_R u4 (.A(n2), .Y(out3));
endmodule
