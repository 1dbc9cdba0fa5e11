module shapes (a, y);
  input a;
  output y;
  wire branch;

  driver_cell u1 (.A(a), .Y(branch));
  even_receiver u2 (.A(branch));
endmodule
