*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_tree"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/nets"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 15
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*I u4:B I
*I u5:C I
*CAP
1 u1:Y 1
2 n1:1 4
3 n1:2 3
4 u2:A 0.5
5 u3:A 0.5
6 n1:3 5
7 u4:B 0.5
8 u5:C 0.5
*RES
1 u1:Y n1:1 0.5
2 n1:1 n1:2 0.4
3 n1:2 u2:A 0.3
4 n1:2 u3:A 0.3
5 n1:1 n1:3 0.8
6 n1:3 u4:B 0.3
7 n1:3 u5:C 0.4
*END
