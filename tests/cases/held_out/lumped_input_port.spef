*SPEF "IEEE 1481-1998"
*DESIGN "lumped_input_port"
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

*PORTS
in I
side I
out1 O
out2 O

*D_NET in 1.6
*CONN
*P in I
*I u1:A I
*I u2:A I
*CAP
1 in 0.3
2 in:1 0.6
3 u1:A 0.1
4 in:2 0.5
5 u2:A 0.1
*RES
1 in in:1 0.04
2 in:1 u1:A 0.02
3 in:1 in:2 0.03
4 in:2 u2:A 0.02
*END
