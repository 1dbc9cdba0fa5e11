*SPEF "IEEE 1481-1998"
*DESIGN "moderate_output_port"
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
out O
out2 O

*D_NET out 5.2
*CONN
*I u1:Y O
*I u2:A I
*P out O
*CAP
1 u1:Y 0.3
2 out:1 1.4
3 out:2 0.9
4 u2:A 0.2
5 out:3 1.8
6 out 0.6
*RES
1 u1:Y out:1 2.9
2 out:1 out:2 1.93
3 out:2 u2:A 0.773
4 out:1 out:3 3.87
5 out:3 out 0.967
*END
