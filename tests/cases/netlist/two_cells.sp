* test netlist written for the extraction tests, in the layout of the kit's files
.subckt PM_TESTINV%A vss 3 5
c1 3 vss 0.05f $X=0.1 $Y=0.2
r1 3 5 12.5 $w=1e-08 $l=2e-08 $layer=M1
.ends

.subckt PM_OTHER%A vss 3 5
c1 3 vss 0.07f
.ends

.subckt TESTINV VSS VDD A Y
*
M0 Y N_A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_TESTINV%A vss A N_A
+ PM_TESTINV%A
.ends

.subckt OTHER VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
