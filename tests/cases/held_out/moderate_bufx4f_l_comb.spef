*SPEF "IEEE 1481-1998"
*DESIGN "moderate_bufx4f_l_comb"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/held_out"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.04823
*CONN
*I u1:Y O
*I u2:A1 I
*I u3:A I
*CAP
1 u1:Y 0.00046
2 n1:1 0.0034
3 n1:2 0.0045
4 n1:3 0.0032
5 n1:4 0.0036
6 n1:5 0.0075
7 n1:6 0.0069
8 n1:7 0.0088
9 n1:8 0.0094
10 u2:A1 0.00015
11 u3:A 0.00032
*RES
1 u1:Y n1:1 0.469
2 n1:1 n1:2 0.471
3 n1:2 n1:3 0.518
4 n1:3 n1:4 0.514
5 n1:1 n1:5 0.287
6 n1:2 n1:6 0.242
7 n1:3 n1:7 0.249
8 n1:4 n1:8 0.225
9 n1:4 u2:A1 0.359
10 n1:8 u3:A 0.164
*END
