*SPEF "IEEE 1481-1998"
*DESIGN "lumped_nand2xp5_r_pins"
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

*D_NET n1 0.528
*CONN
*I u1:Y O
*I u2:C I
*I u3:B I
*I u4:B I
*I u5:A I
*I u6:A I
*CAP
1 u1:Y 0.15
2 n1:1 0.076
3 n1:2 0.11
4 u2:C 0.034
5 u3:B 0.024
6 u4:B 0.042
7 u5:A 0.039
8 u6:A 0.053
*RES
1 u1:Y n1:1 0.0781
2 n1:1 n1:2 0.0725
3 n1:1 u2:C 0.039
4 n1:2 u3:B 0.04
5 n1:1 u4:B 0.0256
6 n1:2 u5:A 0.0225
7 n1:1 u6:A 0.0235
*END
