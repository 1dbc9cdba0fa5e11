module moderate_bufx4f_sl_ladder (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  BUFx4f_ASAP7_75t_SL u1 (.A(in), .Y(n1));
  NAND2xp5_ASAP7_75t_SL u2 (.A(n1), .B(side), .Y(out1));
  XNOR2xp5_ASAP7_75t_SL u3 (.A(side), .B(n1), .Y(out2));
endmodule
