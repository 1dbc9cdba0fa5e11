*SPEF "IEEE 1481-1998"
*DESIGN "lumped_xnor2xp5_sl_pins"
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

*D_NET n1 0.562
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*I u4:C I
*I u5:A I
*I u6:B I
*CAP
1 u1:Y 0.054
2 n1:1 0.18
3 n1:2 0.16
4 u2:A 0.032
5 u3:A 0.022
6 u4:C 0.037
7 u5:A 0.024
8 u6:B 0.053
*RES
1 u1:Y n1:1 0.0859
2 n1:1 n1:2 0.0741
3 n1:1 u2:A 0.0501
4 n1:2 u3:A 0.0284
5 n1:1 u4:C 0.0287
6 n1:2 u5:A 0.0327
7 n1:1 u6:B 0.0458
*END
