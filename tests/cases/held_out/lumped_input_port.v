module lumped_input_port (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;

  INVx1_ASAP7_75t_R u1 (.A(in), .Y(out1));
  NAND2xp5_ASAP7_75t_R u2 (.A(in), .B(side), .Y(out2));
endmodule
