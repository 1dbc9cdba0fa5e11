# Held-out RC nets

These nets are kept apart from the development nets of `tests/cases/nets/` and from every choice of driver model. No Ceff, delay or slew has been computed on them, by this tool, by OpenSTA or by ngspice. They are for `workingload validate`, which runs each against ngspice with the transistor netlist of its driver. No make target or test runs them yet.

Each case is a pair of files with one stem, written in the form of `tests/cases/nets/`. The SPEF gives wire capacitance only. The Verilog holds one module whose driver arc starts at the first pin of the driver instance, tied to the primary input `in` (`in2` for the second driver of a coupled pair). The other inputs of drivers and receivers are tied to the primary input `side`, and each receiver output goes to its own output port. The validation deck sets side inputs to non-controlling levels.

## Coverage

| Driver | Moderately shielded (0.3 to 1.5) | Strongly shielded (above 1.5) |
|---|---|---|
| MAJx2 R | `moderate_majx2_r_branch` | `strong_majx2_r_line` |
| MAJx2 L | `moderate_majx2_l_star` | `strong_majx2_l_tail` |
| MAJx2 SL | `moderate_majx2_sl_coupling`, net `n1` | `strong_majx2_sl_tree` |
| XNOR2xp5 R | `moderate_xnor2xp5_r_tap` | `strong_xnor2xp5_r_comb` |
| XNOR2xp5 L | `moderate_xnor2xp5_l_units` | `strong_xnor2xp5_l_branch` |
| XNOR2xp5 SL | `moderate_majx2_sl_coupling`, net `n2` | `strong_xnor2xp5_sl_line` |

The three `moderate_invx1_*_rise_fall` cases carry the nets whose rise and fall Ceff should differ clearly, because INVx1's rise slew is 21 to 28 % above its fall slew at these loads. `moderate_fax1_unequal` loads the two outputs of one FAx1, CON with 13.9 fF and SN with 1.9 fF. In `lumped_input_port` the input port `in` drives the net, and in `moderate_output_port` the output port `out` is a sink beside a cell pin. Both declare their ports under `*PORTS`.

## Cases

R is the sum of the SPEF resistors and Wire C the `*D_NET` total, with coupling capacitance counted to ground. C1 + C2, Rpi and C2 are the rise model printed by `workingload reduce` with the committed Liberty of the driver's flavour (`lib/tt/workingload_<flavour>_tt.lib`), which adds the receivers' rise pin capacitance. tau is Rpi times C2.

| Case | Driver | Receivers | R (kohm) | Wire C (fF) | C1 + C2 (fF) | Rpi (kohm) | C2 (fF) | tau (ps) | t50 (ps) | tau/t50 | Class |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `moderate_majx2_r_branch` | MAJx2 R | INVx1 A, NAND2xp5 B | 9.065 | 7.30 | 8.43 | 2.8954 | 7.390 | 21.40 | 26.8 | 0.80 | moderate |
| `strong_majx2_r_line` | MAJx2 R | NAND2xp5 A | 19.591 | 8.70 | 9.19 | 11.0950 | 7.804 | 86.59 | 28.8 | 3.00 | strong |
| `moderate_majx2_l_star` | MAJx2 L | MAJx2 C, OAI211xp5 B, INVx1 A | 20.222 | 7.30 | 9.41 | 3.7407 | 8.024 | 30.02 | 25.0 | 1.20 | moderate |
| `strong_majx2_l_tail` | MAJx2 L | BUFx4f A | 7.360 | 13.50 | 14.52 | 6.2624 | 12.953 | 81.12 | 36.9 | 2.20 | strong |
| `moderate_majx2_sl_coupling`, net `n1` | MAJx2 SL | NAND2xp5 A, INVx1 A | 2.799 | 8.10 | 9.29 | 1.3750 | 8.029 | 11.04 | 22.1 | 0.50 | moderate |
| `moderate_majx2_sl_coupling`, net `n2` | XNOR2xp5 SL | MAJx2 B | 11.110 | 4.50 | 5.70 | 7.6855 | 5.030 | 38.66 | 38.7 | 1.00 | moderate |
| `strong_majx2_sl_tree` | MAJx2 SL | INVx1 A, INVx1 A, OAI211xp5 A1, MAJx2 A | 15.240 | 14.10 | 16.57 | 4.6041 | 15.348 | 70.66 | 37.2 | 1.90 | strong |
| `moderate_xnor2xp5_r_tap` | XNOR2xp5 R | NAND2xp5 A, INVx1 A | 7.837 | 3.50 | 4.60 | 3.9178 | 3.705 | 14.51 | 41.5 | 0.35 | moderate |
| `strong_xnor2xp5_r_comb` | XNOR2xp5 R | MAJx2 B, BUFx4f A | 60.820 | 7.60 | 9.69 | 24.6054 | 8.518 | 209.59 | 83.8 | 2.50 | strong |
| `moderate_xnor2xp5_l_units` | XNOR2xp5 L | OAI211xp5 A2, NAND2xp5 B | 15.463 | 4.65 | 5.71 | 6.0343 | 4.651 | 28.06 | 43.1 | 0.65 | moderate |
| `strong_xnor2xp5_l_branch` | XNOR2xp5 L | INVx1 A, MAJx2 A | 44.050 | 7.60 | 8.85 | 13.5913 | 8.159 | 110.90 | 65.3 | 1.70 | strong |
| `strong_xnor2xp5_sl_line` | XNOR2xp5 SL | MAJx2 B, MAJx2 B, NAND2xp5 A | 43.520 | 8.10 | 11.02 | 26.4144 | 9.521 | 251.48 | 71.9 | 3.50 | strong |
| `moderate_invx1_r_rise_fall` | INVx1 R | MAJx2 C, INVx1 A | 10.174 | 4.10 | 5.66 | 3.9427 | 5.006 | 19.74 | 32.9 | 0.60 | moderate |
| `moderate_invx1_l_rise_fall` | INVx1 L | NAND2xp5 A, OAI211xp5 C | 8.977 | 2.50 | 3.49 | 5.4395 | 3.046 | 16.57 | 18.4 | 0.90 | moderate |
| `moderate_invx1_sl_rise_fall` | INVx1 SL | BUFx4f A | 7.235 | 3.40 | 4.45 | 6.4334 | 3.689 | 23.73 | 20.6 | 1.15 | moderate |
| `moderate_fax1_unequal`, net `n1` | FAx1 R | INVx1 A, MAJx2 C | 30.450 | 12.30 | 13.86 | 9.6133 | 12.316 | 118.40 | 118.4 | 1.00 | moderate |
| `moderate_fax1_unequal`, net `n2` | FAx1 R | INVx1 A | 6.800 | 1.30 | 1.91 | 4.9261 | 1.578 | 7.78 | 19.4 | 0.40 | moderate |
| `lumped_input_port` | input port `in` | INVx1 A, NAND2xp5 A | 0.110 | 1.60 | 2.70 | 0.0512 | 2.354 | 0.12 | 12.5 | 0.01 | lumped |
| `moderate_output_port` | NAND2xp5 L | INVx1 A, port `out` | 10.440 | 5.20 | 5.84 | 4.1114 | 5.357 | 22.02 | 44.0 | 0.50 | moderate |

Classes follow tau/t50, lumped below 0.3, moderate from 0.3 to 1.5 and strong above 1.5.

## Estimated t50

t50 is an estimate for classing only and takes no part in any check. It is half the ramp time of the driver, taken as the rise transition of the committed Liberty table (`lib/tt/<cell>.lib`, the arc from pin A without a `when`) at 20 ps input slew and at C1 + C2, divided by 0.8 and halved. XNOR2xp5 and FAx1 are not in the committed libraries, so their estimate uses the NAND2xp5 table of the same flavour, a cell of the same drive size. The kit's tables are not used. For the input port the ramp is the 20 ps input slew itself, which gives 12.5 ps.

The estimate understates the shielding of a net, because the table slew is read at the full C1 + C2 rather than at Ceff. The stand-in slews for XNOR2xp5 and FAx1 may be far from the cells' own, so the class of those nets is the least certain.

For the rise and fall cases, the fall estimate is taken the same way from the fall transition table. The pi models of the two edges differ by less than 1 %, so the difference in Ceff comes from the driver edge.

| Case | Rise slew (ps) | Fall slew (ps) | t50 rise (ps) | t50 fall (ps) | tau/t50 rise | tau/t50 fall |
|---|---|---|---|---|---|---|
| `moderate_invx1_r_rise_fall` | 52.7 | 41.1 | 32.9 | 25.7 | 0.60 | 0.76 |
| `moderate_invx1_l_rise_fall` | 29.5 | 23.8 | 18.4 | 14.9 | 0.90 | 1.11 |
| `moderate_invx1_sl_rise_fall` | 33.0 | 27.2 | 20.6 | 17.0 | 1.15 | 1.40 |

## Features of the nets

| Case | Feature |
|---|---|
| `moderate_majx2_sl_coupling` | two nets joined by two coupling capacitors, with two drivers |
| `moderate_majx2_l_star` | three branches from one node, `*C_UNIT 1 PF` |
| `moderate_xnor2xp5_l_units` | `*C_UNIT 1 PF` and `*R_UNIT 1 OHM` |
| `strong_majx2_r_line` | six equal sections, `*R_UNIT 1 OHM` |
| `strong_majx2_l_tail` | a light trunk of 0.3 kohm, then most of the resistance in front of most of the capacitance |
| `strong_majx2_sl_tree` | two-level tree to four receivers |
| `strong_xnor2xp5_r_comb` | a spine of four sections with a tooth at each node |
| `strong_xnor2xp5_sl_line` | eight equal sections ending at three pins |
