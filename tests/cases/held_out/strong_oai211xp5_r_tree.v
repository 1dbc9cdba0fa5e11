module strong_oai211xp5_r_tree (in, side, out1, out2, out3);
  input in;
  input side;
  output out1;
  output out2;
  output out3;
  wire n1;

  OAI211xp5_ASAP7_75t_R u1 (.A1(in), .A2(side), .B(side), .C(side), .Y(n1));
  MAJx2_ASAP7_75t_R u2 (.A(n1), .B(side), .C(side), .Y(out1));
  XNOR2xp5_ASAP7_75t_R u3 (.A(n1), .B(side), .Y(out2));
  MAJx2_ASAP7_75t_R u4 (.A(n1), .B(side), .C(side), .Y(out3));
endmodule
