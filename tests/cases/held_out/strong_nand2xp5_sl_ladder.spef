*SPEF "IEEE 1481-1998"
*DESIGN "strong_nand2xp5_sl_ladder"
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

*D_NET n1 4.05
*CONN
*I u1:Y O
*I u2:B I
*CAP
1 u1:Y 0.5
2 n1:1 1
3 n1:2 1
4 n1:3 1
5 n1:4 0.5
6 u2:B 0.05
*RES
1 u1:Y n1:1 9.15
2 n1:1 n1:2 9.15
3 n1:2 n1:3 9.15
4 n1:3 n1:4 9.15
5 n1:4 u2:B 0.458
*END
