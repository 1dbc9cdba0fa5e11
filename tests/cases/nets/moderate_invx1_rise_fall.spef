*SPEF "IEEE 1481-1998"
*DESIGN "moderate_invx1_rise_fall"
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

*D_NET n1 0.65
*CONN
*I u1:Y O
*I u2:B I
*I u3:B I
*I u4:B I
*I u5:A I
*I u6:A I
*CAP
1 u1:Y 0.1
2 n1:1 0.2
3 u2:B 0.05
4 u3:B 0.05
5 u4:B 0.05
6 n1:2 0.1
7 u5:A 0.05
8 u6:A 0.05
*RES
1 u1:Y n1:1 2
2 n1:1 u2:B 0.4
3 n1:1 u3:B 0.4
4 n1:1 u4:B 0.4
5 u1:Y n1:2 1.2
6 n1:2 u5:A 0.4
7 n1:2 u6:A 0.4
*END
