*SPEF "IEEE 1481-1998"
*DESIGN "moderate_invx1_r_rise_fall"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/held_out"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 4.1
*CONN
*I u1:Y O
*I u2:C I
*I u3:A I
*CAP
1 u1:Y 0.3
2 n1:1 1.2
3 n1:2 1.6
4 u2:C 0.2
5 n1:3 0.7
6 u3:A 0.1
*RES
1 u1:Y n1:1 2.21
2 n1:1 n1:2 3.98
3 n1:2 u2:C 0.664
4 n1:1 n1:3 1.99
5 n1:3 u3:A 1.33
*END
