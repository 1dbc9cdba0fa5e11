* made-up cells for the receiver capacitance tests, each an ideal inverter whose input
* draws the charge of a linear capacitor, either over the whole swing or only above 0.35 V

.subckt LINEARCAP VSS VDD A Y
c1 A VSS 1e-15
e1 Y VSS VDD A 1
.ends

.subckt ABOVEHALF VSS VDD A Y
b1 above VSS v='max(v(A, VSS) - 0.35, 0)'
vsense above charged 0
c1 charged VSS 1e-15
f1 A VSS vsense 1
e1 Y VSS VDD A 1
.ends
