module uneven (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2;

  driver_cell u1 (.A(a), .Y(n1));
  driver_cell u2 (.A(b), .Y(n2));
  rise_heavy u3 (.A(n1));
  fall_heavy u4 (.A(n2));
endmodule
