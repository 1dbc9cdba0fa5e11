*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_sl_branch"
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

*D_NET n1 34.1
*CONN
*I u1:Y O
*I u2:B1 I
*I u3:A I
*I u4:B2 I
*CAP
1 u1:Y 0.24
2 n1:1 9.8
3 n1:2 5.9
4 u2:B1 0.18
5 n1:3 12
6 u3:A 0.41
7 n1:4 5.1
8 u4:B2 0.47
*RES
1 u1:Y n1:1 0.772
2 n1:1 n1:2 0.709
3 n1:2 u2:B1 0.182
4 n1:1 n1:3 0.805
5 n1:3 u3:A 0.496
6 n1:1 n1:4 1.31
7 n1:4 u4:B2 0.64
*END
