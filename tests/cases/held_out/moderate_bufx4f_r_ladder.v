module moderate_bufx4f_r_ladder (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  BUFx4f_ASAP7_75t_R u1 (.A(in), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(n1), .B(side), .C(side), .Y(out1));
  OAI211xp5_ASAP7_75t_R u3 (.A1(side), .A2(n1), .B(side), .C(side), .Y(out2));
endmodule
