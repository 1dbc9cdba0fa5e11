# RC nets

Each case is a pair of files with one stem. The SPEF holds the parasitics of one or two nets, and the Verilog holds one module whose instances of the R library cells name the driver and the receivers of each net. The SPEF gives wire capacitance only, and both `workingload reduce` and OpenSTA add the receivers' pin capacitance from the Liberty, rise capacitance for the rise model and fall capacitance for the fall model.

Every driver's arc starts at the first pin of its instance in the netlist, which is tied to a primary input. The other inputs of drivers and receivers are tied to the primary input `side`, and each receiver output goes to its own output port.

`make dcalc` runs `tools/dcalc-compare` over all cases. For each case it reduces the nets with `workingload reduce`, runs `sta/dcalc.tcl` with a 20 ps input slew, and compares the three pi elements of each edge by position (near, resistance, far) within `opensta.pi_element_pct` of `spec/accuracy.toml`. The error is taken relative to OpenSTA's value. An element below 1e-6 fF or kohm counts as zero, two zeros agree, and a zero against anything larger is a miss. It then runs `workingload dcalc --model ramp --whole-swing-receivers` at the same slew and holds each stage's ramp Ceff within the same bound to the ramp iteration written again in the tool, on OpenSTA's pi model of the net and edge with the slew table of the stage's arc and side state from the same Liberty. The whole-swing receivers are those that OpenSTA and `reduce` take. Without them the ramp reads each receiver's `receiver_capacitance1`, and in a trial run 42 of the 98 ramp stages missed, down to -20.8 %. The run fails on any miss, on any `Warning` or `Error` line from OpenSTA, on a report it cannot parse, on a `dcalc` run without a readable JSON file or without one stage for each arc and edge of every net, and on a missing file or tool.

A net without resistance is one capacitance, which OpenSTA reports far (near 0, Rpi 0, far the whole) and the plan puts near the driver. Where Rpi is zero on both sides for every edge, the comparison takes the total of near and far capacitance within the same bound, and each side must hold all of it in one element, the other being zero. `lumped_invx1_no_resistance` is such a net. Where only one side gives a zero Rpi, the elements are compared by position as above.

`tools/opensta-compare` runs every case in each flavour whose library holds all its cells, with the cell names of the netlist renamed from R, at 20 ps. It compares Ceff and stage delay of `dcalc --model current` with the timing group of largest delay that `report_dcalc` prints for each arc and edge, within `opensta.ceff_pct` and the larger of `opensta.stage_delay_pct` and `opensta.stage_delay_ps`. A case, net and driver cell that misses must stand in the pending list under `opensta:CASE/NET/CELL`, and a listed one that agrees fails the run.

## Cases

The `pi_` cases are the pi loads of the plan's driver model trial (section "Ceff iteration"), each a driver pin capacitance C1, one resistor and a far capacitance C2 at an output port, so that the pi model is the net itself. They have no receiver.

R and C are the totals of the SPEF, with coupling capacitance counted to ground. The class is lumped below a tau/t50 of 0.1, light from 0.1 to 0.3, moderate from 0.3 to 1.5 and strong above. The driver model study counts lumped and light nets together as below 0.3. tau is Rpi times the far capacitance of the rise model. t50 is half the driver's ramp time, taken as the 10 to 90 % table slew at OpenSTA's rise Ceff divided by 0.8 and halved, at 20 ps input slew.

The distributed lines, the cases whose names hold `ladder`, were written before any delay calculator ran on them. Their t50 is therefore the estimate of the held-out set (Held-out RC nets, section "Estimated t50"), the rise transition of the driver's released per-cell table at 20 ps input slew and at C1 + C2 of the rise model, divided by 0.8 and halved. The slew at C1 + C2 is larger than at Ceff, so this estimate understates the shielding of a line.

| Case | Driver | Receivers | R (kohm) | C (fF) | tau (ps) | tau/t50 | Class | Exercises |
|---|---|---|---|---|---|---|---|---|
| `lumped_bufx4f` | BUFx4f | INVx1 A | 0.050 | 0.90 | 0.05 | 0.009 | lumped | two-segment chain |
| `lumped_invx1_no_resistance` | INVx1 | INVx1 A | 0 | 2.50 | 0 | 0 | lumped | a 0 ohm resistor, the rule for a net without resistance |
| `lumped_invx1_ohm` | INVx1 | NAND2xp5 A, NAND2xp5 B | 0.095 | 1.10 | 0.09 | 0.008 | lumped | branch, `*R_UNIT 1 OHM` |
| `lumped_majx2_pf` | MAJx2 | two INVx1 A | 0.150 | 1.70 | 0.16 | 0.013 | lumped | branch, `*C_UNIT 1 PF`, a driver with side states |
| `moderate_aoi22xp5_ladder4` | AOI22xp5 | NAND2xp5 A | 30.05 | 3.55 | 56.5 | 1.15 | moderate | a uniform line of 4 sections with a receiver at its end |
| `moderate_bufx4f_coupling`, net `n1` | BUFx4f | INVx1 A | 1.80 | 9.80 | 8.98 | 0.77 | moderate | two nets joined by two coupling capacitors |
| `moderate_bufx4f_coupling`, net `n2` | INVx1 | INVx1 A | 1.90 | 4.00 | 4.69 | 0.40 | moderate | the second net of the coupled pair |
| `moderate_bufx4f_ladder32` | BUFx4f | MAJx2 A, XNOR2xp5 B | 3.10 | 18.10 | 25.4 | 0.85 | moderate | a uniform line of 32 sections with two receivers at its end |
| `moderate_bufx4f_ladder4` | BUFx4f | INVx1 A | 2.05 | 20.05 | 17.3 | 0.55 | moderate | a uniform line of 4 sections with a receiver at its end |
| `moderate_bufx4f_line` | BUFx4f | INVx1 A, NAND2xp5 A | 1.30 | 102.5 | 76.5 | 0.91 | moderate | a 1 kohm and 40 fF line in ten sections with 60 fF at its end and a side branch |
| `moderate_bufx4f_pi40` | BUFx4f | output port `out` | 0.50 | 41.0 | 20.0 | 0.48 | moderate | the pi of 1 fF, 0.5 kohm and 40 fF itself, `*PORTS`, a port sink |
| `moderate_bufx4f_rise_fall` | BUFx4f | three MAJx2 C, two MAJx2 B | 3.50 | 0.95 | 8.23 | 1.22 | moderate | far capacitance 2.95 % apart between edges |
| `moderate_bufx4f_tree` | BUFx4f | two NAND2xp5 A, OAI211xp5 B, OAI211xp5 C | 3.00 | 15.0 | 11.6 | 0.66 | moderate | two-level tree |
| `moderate_invx1_chain` | INVx1 | INVx1 A | 4.00 | 3.80 | 8.61 | 0.59 | moderate | four-segment chain |
| `moderate_invx1_ladder16_tap` | INVx1 | INVx1 A, NAND2xp5 B | 8.10 | 16.10 | 56.0 | 0.58 | moderate | a uniform line of 16 sections with a receiver at its end and one after section 4 |
| `moderate_invx1_ladder8` | INVx1 | MAJx2 B | 10.05 | 8.05 | 41.9 | 0.80 | moderate | a uniform line of 8 sections with a receiver at its end |
| `moderate_invx1_rise_fall` | INVx1 | three MAJx2 B, two NAND2xp5 A | 5.20 | 0.65 | 7.37 | 0.43 | moderate | far capacitance 2.69 % apart between edges |
| `moderate_invx1_xnor2xp5_rise_fall` | INVx1 | three XNOR2xp5 B | 4.50 | 0.21 | 8.33 | 0.75 | moderate | the plan's net with three XNOR2xp5 B pins, each edge held to a hand calculation |
| `moderate_majx2_ladder8_tap` | MAJx2 | INVx1 A, OAI211xp5 A1 | 9.10 | 15.10 | 61.0 | 1.27 | moderate | a uniform line of 8 sections with a receiver at its end and one after section 4 |
| `moderate_majx2_name_map` | MAJx2 | INVx1 A, OAI211xp5 A1 | 3.00 | 6.50 | 6.96 | 0.35 | moderate | `*NAME_MAP` |
| `moderate_nand2xp5_tree` | NAND2xp5 | MAJx2 B, MAJx2 C, NAND2xp5 A | 12.0 | 4.70 | 20.0 | 0.49 | moderate | three-branch tree, `*C_UNIT 1 PF`, far capacitance 1.18 % apart |
| `pi_bufx4f_1k_60f` | BUFx4f | output port | 1.00 | 62.0 | 60.0 | 1.85 | strong | a bare pi model of the plan's driver model trial |
| `pi_bufx4f_250r_80f` | BUFx4f | output port | 0.250 | 81.0 | 20.0 | 0.20 | light | a bare pi model of the plan's driver model trial |
| `pi_bufx4f_2k_20f` | BUFx4f | output port | 2.00 | 25.0 | 40.0 | 2.4 | strong | a bare pi model of the plan's driver model trial |
| `pi_invx1_1k_5f` | INVx1 | output port | 1.00 | 5.30 | 5.00 | 0.25 | light | a bare pi model of the plan's driver model trial, C1 below INVx1's first load index |
| `pi_invx1_2k_10f` | INVx1 | output port | 2.00 | 10.5 | 20.0 | 0.72 | moderate | a bare pi model of the plan's driver model trial |
| `pi_invx1_4k_10f` | INVx1 | output port | 4.00 | 10.5 | 40.0 | 2.9 | strong | a bare pi model of the plan's driver model trial |
| `strong_bufx4f_kohm` | BUFx4f | INVx1 A | 4.00 | 33.0 | 67.8 | 4.9 | strong | explicit `*R_UNIT 1 KOHM`, the net of the planted C1/C2 swap and Rpi unit faults |
| `strong_bufx4f_ladder16_tap` | BUFx4f | NAND2xp5 A, INVx1 A | 9.10 | 12.10 | 49.6 | 2.37 | strong | a uniform line of 16 sections with a receiver at its end and one after section 8 |
| `strong_invx1_ladder32` | INVx1 | NAND2xp5 B | 42.05 | 10.05 | 187.5 | 3.12 | strong | a uniform line of 32 sections with a receiver at its end |
| `strong_invx1_ohm` | INVx1 | NAND2xp5 B | 10.0 | 20.5 | 107 | 4.8 | strong | `*R_UNIT 1 OHM` |
| `strong_majx2_ladder4` | MAJx2 | AOI22xp5 B1 | 20.05 | 10.05 | 91.1 | 2.79 | strong | a uniform line of 4 sections with a receiver at its end |
| `strong_nand2xp5_ladder8_tap` | NAND2xp5 | BUFx4f A, INVx1 A | 45.10 | 5.10 | 133.3 | 2.26 | strong | a uniform line of 8 sections with a receiver at its end and one after section 2 |
| `strong_xnor2xp5_ladder16` | XNOR2xp5 | INVx1 A, MAJx2 C | 60.10 | 6.10 | 231.2 | 2.63 | strong | a uniform line of 16 sections with two receivers at its end |
| `worked_example` | BUFx4f | INVx1 A | 3.50 | 20.39 | 35.5 | 2.5 | strong | the plan's worked example |

In `worked_example` the sink node holds 0.3903 fF of wire, so that with INVx1's A rise capacitance of 0.61392 fF it carries 1.0042 fF. OpenSTA then gives near 3.9973 fF, Rpi 2.0877 kohm and far 17.0069 fF, the values the plan quotes for its 1 fF pin.

`moderate_bufx4f_pi40` ends at an output port with no receiver, so that its load is exactly the pi of 1 fF, 0.5 kohm and 40 fF on which the plan measured the ramp model's error and a failed operating point under KLU.

`moderate_invx1_xnor2xp5_rise_fall` is the net with three XNOR2xp5 B pins on which the plan quotes an 8 % difference in far capacitance between edges (section "Stage and wire delay"). Its pins sit behind a 3 kohm trunk with little wire, so that they make up most of the far capacitance. The unit test `PiModel.ThreeXnor2xp5BPinsOfTheRLibrary` holds the pi model of each edge, and the share by which the far capacitances differ, to a hand calculation with the B pin's rise and fall capacitance of the R library. These two lie 0.1 % apart, and no wire can make 8 % of that. The moments y2 and y3 are sums of products of two and of three capacitances with positive weights, so a share e added to the pin capacitance moves the far capacitance y2^2 / y3 by at most 4 e to first order. In L and SL the B pin's fall capacitance is the larger of the two. The row takes Rpi and far capacitance from the hand calculation, and t50 from OpenSTA's rise Ceff of 1.5578 fF and table slew of 17.768 ps (`tools/dcalc-compare` at 5d5b50d).

dcalc builds its own pi model of a stage with `receiver_capacitance1` at the sink slew in place of the whole-swing pin capacitance. On this net in R it gives a far capacitance of 2.4111 fF on the rise edge and 2.5734 fF on the fall edge (`workingload dcalc --model current` at 20 ps, at 5d5b50d).

## Distributed lines

`tools/ladder-nets` writes the distributed lines, and its command stands on the first line of each file it writes. Each line is a uniform RC ladder of equal sections, with the capacitance of every section split half to either end, so that the driver pin and the far end hold half a section's capacitance and every inner node a whole one. Each receiver hangs from the line on a stub of 0.05 kohm and 0.05 fF, at the far end or, in the `_tap` cases, at the node after the section that the Cases table names. The lines of 32 sections have 34 and 35 nodes, more than any other case.

The driver model study swaps each of its drivers into every net. The table gives the tau/t50 of each line with each R driver of the study, estimated as above, and C1 + C2 of the rise model with the R library. C1 + C2 lies within the load index of every driver of the study in each flavour, which the test of the generator checks with `workingload reduce`.

| Case | C1 + C2 (fF) | BUFx4f | INVx1 | XNOR2xp5 | MAJx2 | AOI22xp5 |
|---|---|---|---|---|---|---|
| `moderate_aoi22xp5_ladder4` | 4.04 | 6.74 | 2.34 | 1.15 | 3.80 | 1.15 |
| `moderate_bufx4f_ladder32` | 19.52 | 0.85 | 0.23 | 0.12 | 0.44 | 0.12 |
| `moderate_bufx4f_ladder4` | 20.66 | 0.55 | 0.15 | 0.08 | 0.29 | 0.08 |
| `moderate_invx1_ladder16_tap` | 17.23 | 2.11 | 0.58 | 0.29 | 1.10 | 0.29 |
| `moderate_invx1_ladder8` | 9.15 | 2.73 | 0.80 | 0.40 | 1.46 | 0.40 |
| `moderate_majx2_ladder8_tap` | 16.18 | 2.43 | 0.67 | 0.34 | 1.27 | 0.34 |
| `strong_bufx4f_ladder16_tap` | 13.20 | 2.37 | 0.66 | 0.34 | 1.25 | 0.34 |
| `strong_invx1_ladder32` | 10.56 | 10.84 | 3.12 | 1.58 | 5.76 | 1.58 |
| `strong_majx2_ladder4` | 10.59 | 5.25 | 1.51 | 0.76 | 2.79 | 0.76 |
| `strong_nand2xp5_ladder8_tap` | 6.70 | 11.12 | 3.44 | 1.71 | 6.04 | 1.71 |
| `strong_xnor2xp5_ladder16` | 7.66 | 17.39 | 5.25 | 2.63 | 9.38 | 2.63 |

`tools/ladder-nets --rows` prints the rows of the lines in both tables, from `workingload reduce` with `lib/tt/workingload_R_tt.lib` and the released per-cell tables, and the test of the generator holds them to this file. The test also writes the lines again and compares them with the committed files byte for byte.
