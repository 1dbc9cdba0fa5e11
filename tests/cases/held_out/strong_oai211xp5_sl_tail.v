module strong_oai211xp5_sl_tail (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  OAI211xp5_ASAP7_75t_SL u1 (.A1(in), .A2(side), .B(side), .C(side), .Y(n1));
  OAI211xp5_ASAP7_75t_SL u2 (.A1(n1), .A2(side), .B(side), .C(side), .Y(out));
endmodule
