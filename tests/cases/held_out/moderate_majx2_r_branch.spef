*SPEF "IEEE 1481-1998"
*DESIGN "moderate_majx2_r_branch"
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

*D_NET n1 7.3
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*CAP
1 u1:Y 0.6
2 n1:1 2
3 n1:2 1.5
4 u2:A 0.3
5 n1:3 2.5
6 u3:B 0.4
*RES
1 u1:Y n1:1 1.71
2 n1:1 n1:2 2.05
3 n1:2 u2:A 0.855
4 n1:1 n1:3 3.42
5 n1:3 u3:B 1.03
*END
