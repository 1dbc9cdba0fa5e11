*SPEF "IEEE 1481-1998"
*DESIGN "dcalc"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

// lumped: 1 fF of wire and a rise_heavy pin, so that Elmore delay is zero and every sink sees
// the driver pin's slew
*D_NET n1 1
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1
*END
