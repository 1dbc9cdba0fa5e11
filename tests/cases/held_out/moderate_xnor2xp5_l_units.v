module moderate_xnor2xp5_l_units (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  XNOR2xp5_ASAP7_75t_L u1 (.A(in), .B(side), .Y(n1));
  OAI211xp5_ASAP7_75t_L u2 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out1));
  NAND2xp5_ASAP7_75t_L u3 (.A(side), .B(n1), .Y(out2));
endmodule
