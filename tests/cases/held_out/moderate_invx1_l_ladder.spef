*SPEF "IEEE 1481-1998"
*DESIGN "moderate_invx1_l_ladder"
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

*D_NET n1 14.5
*CONN
*I u1:Y O
*I u2:A2 I
*I u3:A I
*CAP
1 u1:Y 0.9
2 n1:1 1.8
3 n1:2 1.8
4 n1:3 1.8
5 n1:4 1.8
6 n1:5 1.8
7 n1:6 1.8
8 n1:7 1.8
9 n1:8 0.9
10 u2:A2 0.05
11 u3:A 0.05
*RES
1 u1:Y n1:1 0.665
2 n1:1 n1:2 0.665
3 n1:2 n1:3 0.665
4 n1:3 n1:4 0.665
5 n1:4 n1:5 0.665
6 n1:5 n1:6 0.665
7 n1:6 n1:7 0.665
8 n1:7 n1:8 0.665
9 n1:8 u2:A2 0.0333
10 n1:5 u3:A 0.0333
*END
