*SPEF "IEEE 1481-1998"
*DESIGN "branching"
*DATE "none"
*VENDOR "workingload"
*PROGRAM "tests/cases/validate"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
in I
side I
n1 O
out2 O
out3 O

*D_NET in 0.5
*CONN
*P in I
*I u1:A I
*CAP
1 in 0.5
*END

*D_NET n1 6.1
*CONN
*I u1:Y O
*I u2:A I
*I u3:B1 I
*P n1 O
*CAP
1 u1:Y 0.4
2 n1:1 1.2
3 n1:2 0.8
4 u2:A 0.3
5 u3:B1 0.5
6 n1 2.5
7 n1:2 other:1 0.4
*RES
1 u1:Y n1:1
2 n1:1 n1:2 0.6
3 n1:2 u2:A 0.35
4 n1:1 u3:B1 0.9
5 n1:2 n1 1.5
*END
