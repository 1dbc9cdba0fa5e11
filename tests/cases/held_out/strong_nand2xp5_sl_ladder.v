module strong_nand2xp5_sl_ladder (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  NAND2xp5_ASAP7_75t_SL u1 (.A(in), .B(side), .Y(n1));
  MAJx2_ASAP7_75t_SL u2 (.A(side), .B(n1), .C(side), .Y(out));
endmodule
