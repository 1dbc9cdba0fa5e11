module moderate_majx2_name_map (in, side, out1, out2);
  input in;
  input side;
  output out1;
  output out2;
  wire n1;

  MAJx2_ASAP7_75t_R u1 (.A(in), .B(side), .C(side), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(out1));
  OAI211xp5_ASAP7_75t_R u3 (.A1(n1), .A2(side), .B(side), .C(side), .Y(out2));
endmodule
