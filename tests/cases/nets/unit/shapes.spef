*SPEF "IEEE 1481-1998"
*DESIGN "shapes"
*DELIMITER :
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*PORTS
a I
y O

// no resistors, driven by an input port, with a coupling capacitor to branch
*D_NET a 4
*CONN
*P a I
*I u1:A I
*CAP
1 a 1
2 a:1 2
3 a:1 branch:1 0.5
*END

// 1 kohm to a node of 2 fF, then 2 kohm to a pin of 3 fF and 0.5 kohm to an output port of 4 fF
*D_NET branch 10
*CONN
*I u1:Y O
*I u2:A I
*P y O
*CAP
1 u1:Y 1
2 branch:1 1.5
3 a:1 branch:1 0.5
4 u2:A 3
5 y 4
*RES
1 u1:Y branch:1 1
2 branch:1 u2:A 2
3 branch:1 y 0.5
*END
