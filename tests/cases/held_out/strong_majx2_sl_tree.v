module strong_majx2_sl_tree (in, side, out1, out2, out3, out4);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  output out4;
  wire n1;

  MAJx2_ASAP7_75t_SL u1 (.A(in), .B(side), .C(side), .Y(n1));
  INVx1_ASAP7_75t_SL u2 (.A(n1), .Y(out1));
  INVx1_ASAP7_75t_SL u3 (.A(n1), .Y(out2));
  OAI211xp5_ASAP7_75t_SL u4 (.A1(n1), .A2(side), .B(side), .C(side), .Y(out3));
  MAJx2_ASAP7_75t_SL u5 (.A(n1), .B(side), .C(side), .Y(out4));
endmodule
