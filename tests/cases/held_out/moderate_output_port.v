module moderate_output_port (in, side, out, out2);
  input in;
  input side;
  output out;
  output out2;

  NAND2xp5_ASAP7_75t_L u1 (.A(in), .B(side), .Y(out));
  INVx1_ASAP7_75t_L u2 (.A(out), .Y(out2));
endmodule
