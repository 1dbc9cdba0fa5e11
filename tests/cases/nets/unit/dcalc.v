module dcalc (a);
  input a;
  wire n1;

  driver_cell u1 (.A(a), .Y(n1));
  rise_heavy u2 (.A(n1));
endmodule
