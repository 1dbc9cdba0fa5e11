*SPEF "IEEE 1481-1998"
*DESIGN "dcalc"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*PORTS
a I

// driven by an input port, which dcalc skips
*D_NET a 0.2
*CONN
*P a I
*I u1:A I
*CAP
1 a 0.2
*END

// one segment: 0.5 fF at the driver, then 2 kohm to 7 fF at a rise_heavy pin, which passes
// the last load index of 8 fF rising and lies on it falling
*D_NET n1 7.5
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 0.5
2 u2:A 7
*RES
1 u1:Y u2:A 2
*END
