module moderate_invx1_xnor2xp5_rise_fall (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(n1));
  XNOR2xp5_ASAP7_75t_R u2 (.A(side), .B(n1), .Y(out1));
  XNOR2xp5_ASAP7_75t_R u3 (.A(side), .B(n1), .Y(out2));
  XNOR2xp5_ASAP7_75t_R u4 (.A(side), .B(n1), .Y(out3));
endmodule
