# Held-out RC nets

These nets are kept apart from the development nets of `tests/cases/nets/` and from every choice of driver model. No Ceff, delay or slew was computed on them, by this tool, by OpenSTA or by ngspice, before they were committed and the held-out gate existed. The distributed lines, the eight cases whose names end in `_ladder`, came after the gate and were committed before the whole-tree driver model first ran on them. Only `workingload reduce` ran on them before then. `make validate` runs them with `workingload validate`, which runs each against ngspice with the transistor netlist of its driver, and with `dcalc`, and holds the two against each other with `tools/held-out-gate`. The test of `tools/held-out-nets` writes its cases again into temporary folders and reads them with `workingload reduce` only.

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
| AOI22xp5 R | `moderate_aoi22xp5_r_branch` | `strong_aoi22xp5_r_comb` |
| AOI22xp5 L | `moderate_aoi22xp5_l_tree` | `strong_aoi22xp5_l_line` |
| AOI22xp5 SL | `moderate_aoi22xp5_sl_coupling`, net `n1` | `strong_aoi22xp5_sl_star` |
| OAI211xp5 R | `moderate_oai211xp5_r_star` | `strong_oai211xp5_r_tree` |
| OAI211xp5 L | `moderate_oai211xp5_l_line` | `strong_oai211xp5_l_branch` |
| OAI211xp5 SL | `moderate_oai211xp5_sl_comb` | `strong_oai211xp5_sl_tail` |
| BUFx4f R | `moderate_bufx4f_r_tree`, `moderate_bufx4f_r_ladder` | `strong_bufx4f_r_line` |
| BUFx4f L | `moderate_bufx4f_l_comb` | `strong_bufx4f_l_star`, `strong_bufx4f_l_ladder` |
| BUFx4f SL | `moderate_bufx4f_sl_branch`, `moderate_bufx4f_sl_ladder` | `strong_bufx4f_sl_tree` |
| INVx1 R | `moderate_invx1_r_rise_fall` | `strong_invx1_r_star`, `strong_invx1_r_ladder` |
| INVx1 L | `moderate_invx1_l_rise_fall`, `moderate_invx1_l_ladder` | `strong_invx1_l_comb` |
| INVx1 SL | `moderate_invx1_sl_rise_fall` | `strong_invx1_sl_branch`, `strong_invx1_sl_ladder` |
| NAND2xp5 R | `moderate_nand2xp5_r_line`, `moderate_nand2xp5_r_ladder` | `strong_nand2xp5_r_branch` |
| NAND2xp5 L | `moderate_output_port` | `strong_nand2xp5_l_tree` |
| NAND2xp5 SL | `moderate_aoi22xp5_sl_coupling`, net `n2` | `strong_nand2xp5_sl_comb`, `strong_nand2xp5_sl_ladder` |

Each row names a cell of the written libraries and a flavour, and the cases of the row are driven by that cell in that flavour. `workingload validate` plans a run for every input pin of a net's driver in each of its side states, so the cases of a row reach every arc of the cell, at least once moderately and once strongly shielded. The three `lumped_*_pins` cases, one in each flavour, load a driver of that flavour with five or six MAJx2 and NAND2xp5 input pins on less than 1 fF of wire.

The three `moderate_invx1_*_rise_fall` cases carry the nets whose rise and fall Ceff should differ clearly, because INVx1's rise slew is 21 to 28 % above its fall slew at these loads. `moderate_fax1_unequal` loads the two outputs of one FAx1, CON with 13.9 fF and SN with 1.9 fF. In `lumped_input_port` the input port `in` drives the net, and in `moderate_output_port` the output port `out` is a sink beside a cell pin. Both declare their ports under `*PORTS`.

The `_ladder` cases are uniform RC lines of 4, 8 and 16 sections, the unseen measure of the whole-tree driver model that the plan names (section "The load is the whole tree"). Each flavour has at least one on a weak driver (INVx1 or NAND2xp5) and one on BUFx4f. The weak drivers have three strongly and two moderately shielded lines, and BUFx4f has one strongly and two moderately shielded lines. Four of the lines carry a receiver part way as well as at the far end.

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
| `moderate_aoi22xp5_r_branch` | AOI22xp5 R | AOI22xp5 B1, OAI211xp5 A2 | 13.949 | 11.63 | 12.68 | 7.3747 | 12.044 | 88.82 | 141.6 | 0.63 | moderate |
| `strong_aoi22xp5_r_comb` | AOI22xp5 R | XNOR2xp5 A, MAJx2 C | 55.710 | 3.64 | 5.54 | 24.9578 | 4.715 | 117.67 | 65.3 | 1.80 | strong |
| `moderate_aoi22xp5_l_tree` | AOI22xp5 L | AOI22xp5 A1, BUFx4f A, MAJx2 B, MAJx2 C | 12.737 | 4.92 | 8.61 | 4.8665 | 8.100 | 39.42 | 81.9 | 0.48 | moderate |
| `strong_aoi22xp5_l_line` | AOI22xp5 L | BUFx4f A | 56.920 | 10.23 | 11.25 | 30.7379 | 9.447 | 290.37 | 105.3 | 2.76 | strong |
| `moderate_aoi22xp5_sl_coupling`, net `n1` | AOI22xp5 SL | INVx1 A, MAJx2 C | 18.254 | 12.49 | 14.19 | 6.1758 | 13.296 | 82.11 | 115.3 | 0.71 | moderate |
| `moderate_aoi22xp5_sl_coupling`, net `n2` | NAND2xp5 SL | BUFx4f A | 9.858 | 9.02 | 10.07 | 5.1517 | 8.345 | 42.99 | 66.0 | 0.65 | moderate |
| `strong_aoi22xp5_sl_star` | AOI22xp5 SL | INVx1 A, OAI211xp5 A2, OAI211xp5 B | 55.300 | 10.58 | 12.28 | 19.6192 | 11.755 | 230.63 | 100.5 | 2.29 | strong |
| `moderate_oai211xp5_r_star` | OAI211xp5 R | MAJx2 C, AOI22xp5 B2, XNOR2xp5 B | 57.280 | 7.91 | 10.25 | 13.7401 | 9.640 | 132.46 | 171.3 | 0.77 | moderate |
| `strong_oai211xp5_r_tree` | OAI211xp5 R | MAJx2 A, XNOR2xp5 A, MAJx2 A | 51.980 | 4.57 | 6.70 | 33.7644 | 6.198 | 209.27 | 114.5 | 1.83 | strong |
| `moderate_oai211xp5_l_line` | OAI211xp5 L | INVx1 A, INVx1 A | 16.309 | 6.97 | 8.25 | 10.1071 | 7.057 | 71.32 | 115.7 | 0.62 | moderate |
| `strong_oai211xp5_l_branch` | OAI211xp5 L | INVx1 A, OAI211xp5 A1 | 54.230 | 6.11 | 7.24 | 28.7926 | 6.629 | 190.85 | 102.3 | 1.87 | strong |
| `moderate_oai211xp5_sl_comb` | OAI211xp5 SL | INVx1 A, NAND2xp5 B | 20.151 | 8.39 | 9.61 | 7.4147 | 8.393 | 62.23 | 117.1 | 0.53 | moderate |
| `strong_oai211xp5_sl_tail` | OAI211xp5 SL | OAI211xp5 A1 | 40.210 | 12.00 | 12.51 | 33.0208 | 11.119 | 367.17 | 150.9 | 2.43 | strong |
| `moderate_bufx4f_r_tree` | BUFx4f R | OAI211xp5 A2, NAND2xp5 A, MAJx2 B, INVx1 A | 3.878 | 43.15 | 45.86 | 1.4544 | 44.963 | 65.40 | 67.0 | 0.98 | moderate |
| `strong_bufx4f_r_line` | BUFx4f R | MAJx2 C, NAND2xp5 B, MAJx2 C | 6.978 | 49.37 | 51.77 | 3.4087 | 44.866 | 152.94 | 75.3 | 2.03 | strong |
| `moderate_bufx4f_l_comb` | BUFx4f L | AOI22xp5 A1, MAJx2 A | 3.498 | 48.23 | 49.37 | 1.1831 | 44.569 | 52.73 | 61.2 | 0.86 | moderate |
| `strong_bufx4f_l_star` | BUFx4f L | OAI211xp5 C, AOI22xp5 A2, MAJx2 C, MAJx2 B | 8.614 | 57.90 | 61.08 | 2.8177 | 60.526 | 170.55 | 75.4 | 2.26 | strong |
| `moderate_bufx4f_sl_branch` | BUFx4f SL | AOI22xp5 B1, INVx1 A, AOI22xp5 B2 | 4.914 | 34.10 | 35.97 | 0.9761 | 35.156 | 34.31 | 40.3 | 0.85 | moderate |
| `strong_bufx4f_sl_tree` | BUFx4f SL | OAI211xp5 B, AOI22xp5 A1, XNOR2xp5 B, NAND2xp5 B | 4.304 | 36.68 | 39.17 | 2.4528 | 38.725 | 94.98 | 43.7 | 2.17 | strong |
| `strong_invx1_r_star` | INVx1 R | MAJx2 A, OAI211xp5 B, INVx1 A | 55.440 | 4.40 | 6.06 | 14.7694 | 5.517 | 81.48 | 35.2 | 2.32 | strong |
| `strong_invx1_l_comb` | INVx1 L | AOI22xp5 B2, MAJx2 B | 38.730 | 17.21 | 18.96 | 13.7164 | 16.870 | 231.39 | 90.4 | 2.56 | strong |
| `strong_invx1_sl_branch` | INVx1 SL | MAJx2 A, OAI211xp5 B | 18.985 | 10.74 | 11.87 | 8.9132 | 11.456 | 102.11 | 51.0 | 2.00 | strong |
| `moderate_nand2xp5_r_line` | NAND2xp5 R | MAJx2 C | 8.204 | 10.52 | 11.46 | 4.7282 | 9.767 | 46.18 | 98.5 | 0.47 | moderate |
| `strong_nand2xp5_r_branch` | NAND2xp5 R | AOI22xp5 B2, BUFx4f A, MAJx2 C | 40.960 | 5.47 | 7.98 | 23.7248 | 7.692 | 182.50 | 69.5 | 2.63 | strong |
| `strong_nand2xp5_l_tree` | NAND2xp5 L | OAI211xp5 A2, AOI22xp5 B1, XNOR2xp5 A | 34.161 | 5.98 | 8.07 | 20.1761 | 7.669 | 154.72 | 59.8 | 2.59 | strong |
| `strong_nand2xp5_sl_comb` | NAND2xp5 SL | AOI22xp5 A2, OAI211xp5 A2 | 44.610 | 7.73 | 8.86 | 17.0490 | 7.688 | 131.08 | 58.4 | 2.25 | strong |
| `lumped_nand2xp5_r_pins` | NAND2xp5 R | MAJx2 C, NAND2xp5 B, MAJx2 B, NAND2xp5 A, MAJx2 A | 0.301 | 0.53 | 4.16 | 0.0920 | 3.979 | 0.37 | 37.8 | 0.01 | lumped |
| `lumped_aoi22xp5_l_pins` | AOI22xp5 L | MAJx2 A, NAND2xp5 B, MAJx2 C, NAND2xp5 B, MAJx2 A, NAND2xp5 A | 0.387 | 0.55 | 4.34 | 0.0990 | 4.139 | 0.41 | 44.1 | 0.01 | lumped |
| `lumped_xnor2xp5_sl_pins` | XNOR2xp5 SL | MAJx2 A, NAND2xp5 A, MAJx2 C, NAND2xp5 A, MAJx2 B | 0.346 | 0.56 | 4.49 | 0.1005 | 4.410 | 0.44 | 40.0 | 0.01 | lumped |
| `strong_invx1_r_ladder` | INVx1 R | MAJx2 B | 30.655 | 14.45 | 15.55 | 15.8741 | 12.941 | 205.43 | 87.8 | 2.34 | strong |
| `moderate_nand2xp5_r_ladder` | NAND2xp5 R | NAND2xp5 B, NAND2xp5 A | 14.587 | 11.62 | 12.62 | 7.1244 | 10.591 | 75.45 | 108.1 | 0.70 | moderate |
| `moderate_bufx4f_r_ladder` | BUFx4f R | MAJx2 A, OAI211xp5 A2 | 3.191 | 8.10 | 9.20 | 1.7489 | 7.624 | 13.33 | 15.4 | 0.86 | moderate |
| `moderate_invx1_l_ladder` | INVx1 L | AOI22xp5 A2, INVx1 A | 5.387 | 14.50 | 15.70 | 2.7103 | 13.094 | 35.49 | 75.1 | 0.47 | moderate |
| `strong_bufx4f_l_ladder` | BUFx4f L | MAJx2 A, MAJx2 A | 7.615 | 44.90 | 46.12 | 3.7087 | 38.457 | 142.62 | 57.3 | 2.49 | strong |
| `strong_nand2xp5_sl_ladder` | NAND2xp5 SL | MAJx2 B | 37.058 | 4.05 | 5.25 | 23.2476 | 4.310 | 100.20 | 35.9 | 2.79 | strong |
| `strong_invx1_sl_ladder` | INVx1 SL | INVx1 A, INVx1 A | 30.214 | 14.50 | 15.82 | 15.8808 | 13.103 | 208.09 | 67.5 | 3.08 | strong |
| `moderate_bufx4f_sl_ladder` | BUFx4f SL | NAND2xp5 A, XNOR2xp5 B | 3.022 | 8.90 | 10.31 | 1.4539 | 8.414 | 12.23 | 13.0 | 0.94 | moderate |

The rows from `moderate_aoi22xp5_r_branch` on are the cases that `tools/held-out-nets` writes with its seed 20261, each row as the generator prints it. Section "Generated cases" gives its method.

Classes follow tau/t50, lumped below 0.3, moderate from 0.3 to 1.5 and strong above 1.5.

## Estimated t50

t50 is an estimate for classing only and takes no part in any check. It is half the ramp time of the driver, taken as the rise transition of the committed Liberty table (`lib/tt/<cell>.lib`) at 20 ps input slew and at C1 + C2, divided by 0.8 and halved. The table is that of the arc from pin A, or from the first input of a cell without pin A (A1 of AOI22xp5 and OAI211xp5), in its group without a `when`. Where the arc has only `when` groups, the estimate takes the largest of their slews. The kit's tables are not used. For the input port the ramp is the 20 ps input slew itself, which gives 12.5 ps.

The hand-made rows of XNOR2xp5 and FAx1 were classed while neither cell was in the committed libraries, and they keep the estimate from the NAND2xp5 table of the same flavour, a cell of the same drive size. FAx1 is still not in the committed libraries. The generated row of XNOR2xp5, `lumped_xnor2xp5_sl_pins`, takes its estimate from XNOR2xp5's own released table, whose arcs from A have only `when` groups.

The estimate understates the shielding of a net, because the table slew is read at the full C1 + C2 rather than at Ceff. The stand-in slews of the hand-made XNOR2xp5 and FAx1 rows may be far from the cells' own, so the class of those nets is the least certain.

For the rise and fall cases, the fall estimate is taken the same way from the fall transition table. The pi models of the two edges differ by less than 1 %, so the difference in Ceff comes from the driver edge.

| Case | Rise slew (ps) | Fall slew (ps) | t50 rise (ps) | t50 fall (ps) | tau/t50 rise | tau/t50 fall |
|---|---|---|---|---|---|---|
| `moderate_invx1_r_rise_fall` | 52.7 | 41.1 | 32.9 | 25.7 | 0.60 | 0.76 |
| `moderate_invx1_l_rise_fall` | 29.5 | 23.8 | 18.4 | 14.9 | 0.90 | 1.11 |
| `moderate_invx1_sl_rise_fall` | 33.0 | 27.2 | 20.6 | 17.0 | 1.15 | 1.40 |

## Generated cases

`tools/held-out-nets` holds the list of generated cases, each with its flavour, SPEF units and one or two nets of a named driver, class, shape and number of receivers. For each case it seeds a random stream with 20261 and the case name, and draws from it the receivers and their pins, the wire capacitance, the weights of the segments and an aim of tau/t50 within the class. It then scales every resistor of the net by one factor and reduces the net again with `workingload reduce` and the committed library of the flavour, up to four times, until the estimated tau/t50 lies within 1 % of the aim. Resistors are written to three significant digits and capacitors to two. The first draw that meets every limit below is written, and the generator fails if none of 200 draws does.

A distributed line, of the shape `ladder`, has the number of sections that the list gives, each with the same resistor. Its wire capacitance, less 0.05 fF at each receiver pin, is shared equally among the sections, and half of each section's share sits at either end, so that the driver pin and the far end hold half a section's capacitance and every inner node a whole one. A section's capacitance is rounded to two significant digits with an even last digit, so that its half keeps two digits. Each receiver hangs on a stub of 0.05 times a section's resistance, at the far end or, for a receiver part way, at a node drawn between a quarter and three quarters of the way along the line.

`tools/held-out-nets`, run from the top of the repository with no options, writes every generated case into this folder and reduces with `build/cmake/workingload`. Its test writes all of them again into temporary folders and compares each file with the committed one byte for byte, so the cases that came before the distributed lines are written unchanged.

| Limit | Value |
|---|---|
| tau/t50 aimed at, moderately shielded | 0.4 to 1.0 |
| tau/t50 aimed at, strongly shielded | 1.8 to 3.2 |
| tau/t50 of a nearly lumped net | below 0.1 |
| total R, moderately and strongly shielded | 3 to 60 kohm |
| total R, nearly lumped | 0.05 to 0.4 kohm |
| wire C, nearly lumped | below 1 fF |
| C1 + C2 | from 1.1 times the first to 0.9 times the last point of the driver's load index |
| the driver's slower rise or fall transition at the largest held-out slew and C1 + C2 | at most the max_transition of its output |

The run is deterministic. The generator writes nothing if any of its files already exists with other content, so a committed case is never rewritten. It prints one row of the Cases table for each net.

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
| `moderate_aoi22xp5_sl_coupling` | two nets joined by two coupling capacitors, with two drivers |
| `strong_aoi22xp5_r_comb`, `moderate_oai211xp5_l_line`, `strong_bufx4f_sl_tree`, `lumped_aoi22xp5_l_pins` | `*R_UNIT 1 OHM` |
| `strong_aoi22xp5_sl_star`, `moderate_bufx4f_l_comb` | `*C_UNIT 1 PF` |
| `strong_invx1_sl_branch` | `*C_UNIT 1 PF` and `*R_UNIT 1 OHM` |
| `strong_oai211xp5_sl_tail` | a light trunk, then most of the resistance in front of most of the capacitance |
| `lumped_nand2xp5_r_pins`, `lumped_aoi22xp5_l_pins`, `lumped_xnor2xp5_sl_pins` | five or six receiver pins on two hubs, with the pins carrying most of the load |
| `strong_invx1_r_ladder` | a uniform line of 16 sections with one receiver at its end |
| `moderate_nand2xp5_r_ladder` | a uniform line of 16 sections with a receiver at its end and one after section 6 |
| `moderate_bufx4f_r_ladder` | a uniform line of 8 sections with two receivers at its end |
| `moderate_invx1_l_ladder` | a uniform line of 8 sections with a receiver at its end and one after section 5 |
| `strong_bufx4f_l_ladder` | a uniform line of 16 sections with a receiver at its end and one after section 10, `*R_UNIT 1 OHM` |
| `strong_nand2xp5_sl_ladder` | a uniform line of 4 sections with one receiver at its end |
| `strong_invx1_sl_ladder` | a uniform line of 8 sections with two receivers at its end, `*C_UNIT 1 PF` |
| `moderate_bufx4f_sl_ladder` | a uniform line of 4 sections with a receiver at its end and one after section 1 |
