module dcalc (a);
  input a;
  wire n1;

  untimed_driver u1 (.A(a), .Y(n1));
  rise_heavy u2 (.A(n1));
endmodule
