*SPEF "IEEE 1481-1998"
*DESIGN "moderate_nand2xp5_r_line"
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

*D_NET n1 10.52
*CONN
*I u1:Y O
*I u2:C I
*CAP
1 u1:Y 0.45
2 n1:1 1.5
3 n1:2 1.6
4 n1:3 1.7
5 n1:4 1.6
6 n1:5 1.6
7 n1:6 1.7
8 u2:C 0.37
*RES
1 u1:Y n1:1 1.3
2 n1:1 n1:2 1.27
3 n1:2 n1:3 1.3
4 n1:3 n1:4 1.44
5 n1:4 n1:5 1.34
6 n1:5 n1:6 1.42
7 n1:6 u2:C 0.134
*END
