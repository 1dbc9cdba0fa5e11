*SPEF "IEEE 1481-1998"
*DESIGN "moderate_aoi22xp5_sl_coupling"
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

*D_NET n1 12.49
*CONN
*I u1:Y O
*I u2:A I
*I u3:C I
*CAP
1 u1:Y 0.55
2 n1:1 4.1
3 n1:2 2.8
4 u2:A 0.17
5 n1:3 3.5
6 u3:C 0.22
7 n1:1 n2:1 0.5
8 n1:2 n2:2 0.65
*RES
1 u1:Y n1:1 4.58
2 n1:1 n1:2 5.15
3 n1:2 u2:A 0.844
4 n1:1 n1:3 6.26
5 n1:3 u3:C 1.42
*END

*D_NET n2 9.02
*CONN
*I u4:Y O
*I u5:A I
*CAP
1 u4:Y 0.47
2 n2:1 1.3
3 n2:2 1.1
4 n2:3 1.2
5 n2:4 1.1
6 n2:5 1.2
7 n2:6 1.2
8 u5:A 0.3
9 n2:1 n1:1 0.5
10 n2:2 n1:2 0.65
*RES
1 u4:Y n2:1 1.58
2 n2:1 n2:2 1.35
3 n2:2 n2:3 1.62
4 n2:3 n2:4 1.6
5 n2:4 n2:5 1.61
6 n2:5 n2:6 1.57
7 n2:6 u5:A 0.528
*END
