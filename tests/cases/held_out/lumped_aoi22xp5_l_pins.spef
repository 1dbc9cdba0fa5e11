*SPEF "IEEE 1481-1998"
*DESIGN "lumped_aoi22xp5_l_pins"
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

*D_NET n1 0.549
*CONN
*I u1:Y O
*I u2:A I
*I u3:B I
*I u4:C I
*I u5:B I
*I u6:A I
*I u7:A I
*CAP
1 u1:Y 0.056
2 n1:1 0.13
3 n1:2 0.12
4 u2:A 0.046
5 u3:B 0.044
6 u4:C 0.03
7 u5:B 0.048
8 u6:A 0.053
9 u7:A 0.022
*RES
1 u1:Y n1:1 71.3
2 n1:1 n1:2 84.7
3 n1:1 u2:A 27.7
4 n1:2 u3:B 53.7
5 n1:1 u4:C 35
6 n1:2 u5:B 46.7
7 n1:1 u6:A 39.7
8 n1:2 u7:A 28.3
*END
