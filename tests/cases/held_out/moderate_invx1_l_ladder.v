module moderate_invx1_l_ladder (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  INVx1_ASAP7_75t_L u1 (.A(in), .Y(n1));
  AOI22xp5_ASAP7_75t_L u2 (.A1(side), .A2(n1), .B1(side), .B2(side), .Y(out1));
  INVx1_ASAP7_75t_L u3 (.A(n1), .Y(out2));
endmodule
