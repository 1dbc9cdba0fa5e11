module driver_only (a);
  input a;
  wire n1;

  driver_cell u1 (.A(a), .Y(n1));
endmodule
