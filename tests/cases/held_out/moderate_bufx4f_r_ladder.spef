*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_r_ladder"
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

*D_NET n1 8.1
*CONN
*I u1:Y O
*I u2:A I
*I u3:A2 I
*CAP
1 u1:Y 0.5
2 n1:1 1
3 n1:2 1
4 n1:3 1
5 n1:4 1
6 n1:5 1
7 n1:6 1
8 n1:7 1
9 n1:8 0.5
10 u2:A 0.05
11 u3:A2 0.05
*RES
1 u1:Y n1:1 0.394
2 n1:1 n1:2 0.394
3 n1:2 n1:3 0.394
4 n1:3 n1:4 0.394
5 n1:4 n1:5 0.394
6 n1:5 n1:6 0.394
7 n1:6 n1:7 0.394
8 n1:7 n1:8 0.394
9 n1:8 u2:A 0.0197
10 n1:8 u3:A2 0.0197
*END
