# FAx1 with unequal CON and SN loads

Both cases drive the same SN net from FAx1_ASAP7_75t_R, 0.5 fF at the pin, 1 kohm to 1.5 fF and 0.1 kohm to an INVx1_R input with 0.5 fF of wire. In `fax1_con_equal` the CON net is a copy of the SN net, which is the load that FAx1's SN tables assume, since every characterisation deck loads CON and SN alike. In `fax1_con_heavy` CON carries 0.5 fF, 0.2 kohm to 9 fF and 0.1 kohm to an INVx1_R input with 0.5 fF, 10.6 fF in all against 3.1 fF on SN.

The SN delay of the equal case stands for what an equal-load table gives, and its error is taken against the heavy case. `workingload validate --stages tests/cases/fax1/stages -j 2 --solver sparse` at commit 418b11b ran 36 transients in 64.6 CPU seconds. The validation decks' own KLU stopped with "Timestep too small" at 0.05 fs on FAx1_R, with and without a nodeset, so this run took the sparse solver.

| Arc, slowest side state, edge | CON 10.6 fF (ps) | CON equal to SN (ps) | Error of the equal load |
|---|---|---|---|
| A to SN, B=0 CI=1, rise | 149.01 | 80.80 | -45.8 % |
| A to SN, B=1 CI=0, fall | 171.77 | 86.44 | -49.7 % |
| B to SN, A=0 CI=1, fall | 168.90 | 85.73 | -49.2 % |
| CI to SN, A=0 B=1, fall | 171.53 | 85.28 | -50.3 % |
| CI to SN, A=1 B=0, rise | 148.99 | 80.41 | -46.0 % |

B to SN rise takes its slowest state from A=1 CI=0 with the heavy CON and from A=0 CI=1 with the equal one, 145.98 ps against 79.49 ps (-45.5 %).
