*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_rise_fall"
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

*D_NET n1 0.95
*CONN
*I u1:Y O
*I u2:C I
*I u3:C I
*I u4:C I
*I u5:B I
*I u6:B I
*CAP
1 u1:Y 0.2
2 n1:1 0.3
3 u2:C 0.05
4 u3:C 0.05
5 u4:C 0.05
6 n1:2 0.2
7 u5:B 0.05
8 u6:B 0.05
*RES
1 u1:Y n1:1 1.2
2 n1:1 u2:C 0.3
3 n1:1 u3:C 0.3
4 n1:1 u4:C 0.3
5 n1:1 n1:2 0.8
6 n1:2 u5:B 0.3
7 n1:2 u6:B 0.3
*END
