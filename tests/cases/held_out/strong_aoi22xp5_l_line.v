module strong_aoi22xp5_l_line (in, side, out);
  input in;
  input side;
  output out;
  wire n1;

  AOI22xp5_ASAP7_75t_L u1 (.A1(in), .A2(side), .B1(side), .B2(side), .Y(n1));
  BUFx4f_ASAP7_75t_L u2 (.A(n1), .Y(out));
endmodule
