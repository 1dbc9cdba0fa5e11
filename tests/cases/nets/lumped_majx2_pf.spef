*SPEF "IEEE 1481-1998"
*DESIGN "lumped_majx2_pf"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/nets"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.0017
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 u1:Y 0.0005
2 n1:1 0.0006
3 u2:A 0.0003
4 u3:A 0.0003
*RES
1 u1:Y n1:1 0.05
2 n1:1 u2:A 0.04
3 n1:1 u3:A 0.06
*END
