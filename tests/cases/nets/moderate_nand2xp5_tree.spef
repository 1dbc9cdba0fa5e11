*SPEF "IEEE 1481-1998"
*DESIGN "moderate_nand2xp5_tree"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/nets"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.0047
*CONN
*I u1:Y O
*I u2:B I
*I u3:C I
*I u4:A I
*CAP
1 u1:Y 0.0004
2 n1:1 0.0015
3 n1:2 0.001
4 u2:B 0.0003
5 u3:C 0.0004
6 n1:3 0.0008
7 u4:A 0.0003
*RES
1 u1:Y n1:1 2.4
2 n1:1 n1:2 1.8
3 n1:2 u2:B 1.2
4 n1:1 u3:C 3
5 n1:1 n1:3 1.5
6 n1:3 u4:A 2.1
*END
