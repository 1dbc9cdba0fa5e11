*SPEF "IEEE 1481-1998"
*DESIGN "three_segment"
*DATE "none"
*VENDOR "workingload tests"
*PROGRAM "hand written"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*PORTS
a I
y O

// driver 2 fF, then 1 kohm to 8 fF, 2 kohm to 10 fF and 0.5 kohm to a 1 fF pin
*D_NET n1 20
*CONN
*I u1:Y O *D driver_cell
*I u2:B I *C 1.5 2.0 *L 1.0 *D even_receiver
*CAP
1 u1:Y 2
2 n1:1 8
3 n1:2 10
*RES
1 u1:Y n1:1 1
2 n1:1 n1:2 2
3 n1:2 u2:B 0.5
*END
