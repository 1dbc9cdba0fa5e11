* test netlist written here: the cell's .subckt is never closed
.subckt TESTINV VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
