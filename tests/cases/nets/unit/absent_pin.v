module three_segment (a, y);
  input a;
  output y;
  wire n1;

  driver_cell u1 (.A(a), .Y(n1));
  even_receiver u2 (.B(n1));
endmodule
