*SPEF "IEEE 1481-1998"
*DESIGN "moderate_oai211xp5_l_line"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 6.97
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.32
2 n1:1 1.2
3 n1:2 1.2
4 n1:3 1.1
5 n1:4 1.2
6 n1:5 1.3
7 u2:A 0.16
8 u3:A 0.49
*RES
1 u1:Y n1:1 2800
2 n1:1 n1:2 3170
3 n1:2 n1:3 3110
4 n1:3 n1:4 2980
5 n1:4 n1:5 2820
6 n1:5 u2:A 960
7 n1:5 u3:A 469
*END
