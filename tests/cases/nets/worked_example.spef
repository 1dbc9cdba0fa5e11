*SPEF "IEEE 1481-1998"
*DESIGN "worked_example"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/nets"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 20.3903
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 2
2 n1:1 8
3 n1:2 10
4 u2:A 0.3903
*RES
1 u1:Y n1:1 1
2 n1:1 n1:2 2
3 n1:2 u2:A 0.5
*END
