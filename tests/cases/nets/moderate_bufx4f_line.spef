*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_line"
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

*D_NET n1 102.5
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 2
2 n1:1 4
3 n1:2 4
4 n1:3 4
5 n1:4 4
6 n1:5 4
7 n1:6 4
8 n1:7 4
9 n1:8 4
10 n1:9 4
11 u2:A 64
12 u3:A 0.5
*RES
1 u1:Y n1:1 0.1
2 n1:1 n1:2 0.1
3 n1:2 n1:3 0.1
4 n1:3 n1:4 0.1
5 n1:4 n1:5 0.1
6 n1:5 n1:6 0.1
7 n1:6 n1:7 0.1
8 n1:7 n1:8 0.1
9 n1:8 n1:9 0.1
10 n1:9 u2:A 0.1
11 n1:5 u3:A 0.3
*END
