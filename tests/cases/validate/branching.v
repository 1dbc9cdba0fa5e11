module branching (in, side, n1, out2, out3);
  input in;
  input side;
  output n1;
  output out2;
  output out3;

  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(side), .Y(n1));
  INVx1_ASAP7_75t_L u2 (.A(n1), .Y(out2));
  AOI22xp5_ASAP7_75t_R u3 (.A1(side), .A2(side), .B1(n1), .B2(side), .Y(out3));
endmodule
