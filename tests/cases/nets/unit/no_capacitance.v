module three_segment (a, y);
  input a;
  output y;
  wire n1;

  driver_cell u1 (.A(a), .Y(n1));
  no_capacitance u2 (.A(n1));
endmodule
