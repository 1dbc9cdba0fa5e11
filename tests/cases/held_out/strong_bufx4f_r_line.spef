*SPEF "IEEE 1481-1998"
*DESIGN "strong_bufx4f_r_line"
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

*D_NET n1 49.37
*CONN
*I u1:Y O
*I u2:C I
*I u3:B I
*I u4:C I
*CAP
1 u1:Y 0.57
2 n1:1 6.4
3 n1:2 6.4
4 n1:3 5.5
5 n1:4 6
6 n1:5 6
7 n1:6 6.5
8 n1:7 5.4
9 n1:8 5.8
10 u2:C 0.49
11 u3:B 0.16
12 u4:C 0.15
*RES
1 u1:Y n1:1 0.817
2 n1:1 n1:2 0.777
3 n1:2 n1:3 0.789
4 n1:3 n1:4 0.831
5 n1:4 n1:5 0.738
6 n1:5 n1:6 0.738
7 n1:6 n1:7 0.864
8 n1:7 n1:8 0.772
9 n1:8 u2:C 0.205
10 n1:8 u3:B 0.25
11 n1:8 u4:C 0.197
*END
