# workingload

workingload characterises ASAP7 combinational cells at transistor level with ngspice and writes NLDM Liberty that OpenSTA and Yosys read. Every table entry and pin capacitance comes from the project's own ngspice runs of the kit's cell netlists. The kit's Liberty gives only the header (units, thresholds, derate, conditions), the function strings and the index grids.

## Commands

On a fresh Debian machine with the tools listed below, two commands cover the work.

| Command | Effect |
|---|---|
| `make` | installs missing packages, builds the tool and characterises every cell of the merged libraries in every flavour into `build/lib/tt/` |
| `make check` | unit tests, the sample cells characterised afresh, the small design mapped with each committed library, the pi models of the RC nets and the ramp's Ceff on them against OpenSTA's pi models, and the shielding trend, the validation sample, the CI sample of the held-out set with its gate (`make held-out-sample`), Ceff and stage delay against OpenSTA on the development nets and that sample (`make opensta`), `signoff run signoff/workingload.toml` and the pending list |

Either command works as the first one in a fresh clone, because every target that builds the tool installs the missing packages first. `make check` prints the wall time and the number of transients of each stage. CI runs `.ci/run`, which installs the packages and calls `make check`.

`JOBS` sets the workers of every stage and defaults to the cores that the process may use, counted by `nproc` without `OMP_NUM_THREADS`, because signoff runs its faults with that variable at 1 and `nproc` would then give 1. Each ngspice process runs one thread whatever `JOBS` is. `make tool` builds the `workingload` program alone and `make unit` builds the unit tests. The compiler runs under ccache with its store in `build/ccache/` and paths taken from the project's root, so that a copy of the project with its build folder, as signoff's faults check makes, recompiles only the files that a fault's patch changes.

`.ci/run` in a fresh clone of 27810df with an empty HOME, on this 8-core machine with the packages already installed and nothing else running, passed in 536 s wall. Its stages took the times below, as `tools/stage` printed them. signoff's faults check took 154 s of its stage and caught all three faults.

| Stage | Wall time (s) | Transients |
|---|---|---|
| `tool` | 48 | 0 |
| `unit` | 52 | 1005 |
| `sample` | 69 | 2685 |
| `map` | 0 | 0 |
| `dcalc` | 38 | 484 |
| `validate-sample` | 23 | 140 |
| `held-out-sample` | 85 | 1350 |
| `opensta` | 38 | 748 |
| `signoff` | 177 | 889 run by signoff |
| `pending` | 0 | 0 |

Other targets are `make lib` (the library into `build/lib/tt/`), `make fax1` (FAx1 in every flavour into `build/lib/tt/`), `make fax1-validate` (FAx1's held-out case with unequal CON and SN loads, see "Held-out gate"), `make release-lib` (copies it to `lib/tt/` for a commit), `make map` (maps the small design, see "Mapping"), `make dcalc` (the pi models and the ramp's Ceff against OpenSTA's pi models, see `tests/cases/nets/README.md`, and the shielding trend), `make validate-sample` (the validation sample, see "Validation"), `make validate` (the held-out set against ngspice with its gate and against OpenSTA, see "Held-out gate" and "Against OpenSTA") and `make lock` (refreshes the locked limits on a developer's machine, never run by CI).

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. `make check` runs `signoff run signoff/workingload.toml` on the committed libraries in `lib/tt/`, and CI fails when it fails. signoff judges all 24 cells in one run, the 21 of the three merged libraries and FAx1 in each flavour from its per-cell file. Its rebuilt check compares the sample that `make check` characterises afresh, AOI22xp5_ASAP7_75t_R, INVx1_ASAP7_75t_L and BUFx4f_ASAP7_75t_SL, with their committed per-cell files. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every part of the plan that is not built yet. No release is cut while that list holds a row.

## Characterisation

`workingload char --cell MAJx2_ASAP7_75t_R --cell INVx1_ASAP7_75t_L --corner tt -j 8` characterises several cells in one process, with one worker pool for the decks of all of them. `make lib` runs one such process over every cell of the merged libraries in every flavour, `make fax1` one over FAx1 in every flavour, and `make sample` one over the sample cells.

| Cell | Function | Flavours | Merged library |
|---|---|---|---|
| AOI22xp5, OAI211xp5, XNOR2xp5, MAJx2, BUFx4f, INVx1, NAND2xp5 | as the kit Liberty gives it | R, L, SL | `workingload_<flavour>_tt.lib` |
| FAx1 | CON and SN | R, L, SL | none, see below |

A cell whose model misses stands in `signoff/pending` as `workingload:liberty:<cell>/tt/present` with its measured error, and no library holds it. `make lib` still characterises it, or `make fax1` for FAx1, and `tools/check-left-out` then fails on a listed cell of the run that was written, whose row must go, and on an unlisted cell that was not. The list is read from the committed rows, never from the run. Today FAx1 stands there in every flavour (see `signoff/pending`).

1. The kit Liberty of the cell's flavour and corner gives the header, the pins and function strings and the cell's index grids. Each flavour reads its own kit Liberty and netlist.
2. The cell's `.subckt` and its `PM_` parasitic subcircuits are taken from the kit SPICE netlist. Devices are renamed from M to N and `W` is dropped, because the OSDI BSIM-CMG model takes `nfin` and rejects `W`.
3. An ngspice truth table of the netlist is compared with each output's function. A mismatch, or an output at neither rail, stops the cell.
4. For every input, output and side state, three probe transients find how long the outputs take to settle after an edge (see "Time window").
5. One deck from `decks/arc.sp` then sweeps the whole grid in one ngspice process. Each transient carries a rising and a falling input ramp whose 10 to 90 % time is the index slew, and `.measure` gives delay and slew at the library's thresholds. The deck uses the cell's solver and nodeset (see "Operating point").
6. Grid refinement checks the centre of every interval and adds index points where interpolation misses (see "Grid refinement").
7. Pin capacitance is the charge that the input source delivers over the swing, divided by the swing, at 20 ps and the smallest load. The larger value over the side states is written.
8. Receiver capacitance is the same charge in two parts of each edge, split where the input source crosses the delay threshold, each part divided by its share of the swing. Each arc deck runs one point at each slew of the receiver index, 5, 10, 20, 40, 80, 160, 320, 640 and 1280 ps, at the smallest load. Each entry of each of the four tables is the larger over the side states and outputs of the pin. The JSON summary of each cell gives the tables of each input pin under `receiver_capacitance`.
9. Each side state gets a timing group with `when`, `sdf_cond` and its own `timing_sense`. A default group without `when` takes, entry by entry, the side state with the largest delay and writes that state's delay and slew. It is written only where it is continuous, as "Default groups" below describes, and an arc without one has its `when` groups alone, as the kit's XNOR2xp5 has.

`make lib` merges the per-cell files of each flavour into `workingload_<flavour>_tt.lib`. Both the per-cell files and the merged libraries are committed in `lib/tt/`, each with its generator command on the first comment line.

The receiver tables are taken in a state whose output switches because an edge that reaches a receiver whose output holds ends there on every timing path, so only such states lie on a path, and the larger value over them covers the slowest. The smallest load is the one that pin capacitance uses, and the receiver's own load moves the split little. For INVx1_ASAP7_75t_R pin A with a 20 ps input ramp, `receiver_capacitance1_rise` was 0.451 fF at 0.72 fF, 0.458 fF at 5.76 fF and 0.462 fF at 46.08 fF, the whole load index, and `receiver_capacitance2_rise` 0.779, 0.772 and 0.768 fF (a one-off ngspice deck of that cell at commit ad666e9 with the same split as the arc deck, not committed). A receiver with a heavier load therefore draws up to 2.4 % more before the threshold than its table gives.

An input pin whose model holds receiver capacitance gets a `receiver_capacitance` group with four one-row tables over `input_net_transition`, `receiver_capacitance1_rise`, `receiver_capacitance1_fall`, `receiver_capacitance2_rise` and `receiver_capacitance2_fall`. Their templates carry that one variable and are named `receiver_capacitance_template_<points>_<k>`, numbered by index content as the delay templates are. The merge renames them in the same way. It refuses a receiver table whose index does not match its template, a missing or repeated table, and a template over other variables than the writer's, and it names the file and line. The test `receiver_liberty_readers` reads a library of a made-up cell with these groups, alone, beside committed per-cell files and merged with them, with OpenSTA and with Yosys `read_liberty -lib`, and fails on any warning or error line. OpenSTA 3.1.0 reads these tables only inside timing groups and passes over the pin-level group, so the test shows that it takes the file and the one-axis template, not that it reads the values.

FAx1 carries the same load on CON and SN in every deck, and no arc runs from CON to SN, because OpenSTA warns on a timing group from an output port. Its SN tables therefore hold for equal CON and SN loads only. SN is driven through CON inside the cell, and with unequal loads its delay differs by up to half (see `signoff/pending`, row `plan:cell:FAx1`). FAx1 is characterised in every flavour by `make fax1` and judged by signoff from its per-cell files, but no merged library holds it.

### Time window

Each transient holds two input edges, a half period apart, and every output must have settled before the second edge starts. Settled means within 0.5 % of the swing of its rail, which moves the next edge's delay by about 0.25 % of that output's slew. The probes of an arc run at the smallest slew and load, the largest slew, and the largest load, each with a long half period. For each output and edge they measure the last time the output enters its settle band. The half period of a grid point is 1.25 times the settle time, taken as linear in ramp and load between the probes, and at least the ramp and 10 ps. Each point measures every output at the second edge, and a point that had not settled runs again with its half period doubled.

The earlier window grew with the load alone and left the SN output of FAx1 unsettled. In a run of FAx1_ASAP7_75t_R with the tool of commit 73d6589, its fall slew from CI with A high and B low came out at 63.3 ps at 10 ps and 1.44 fF, where the probed windows of commit d4804b4 give 33.1 ps. At 5 ps and 2.88 fF the probed window gave 55.52 ps, and one transient with both half periods about four times as long gave 55.53 ps.

### Grid refinement

After the grid, each arc simulates the centre of every interval of the grid. A centre misses where bilinear interpolation of a side state's table, or of a default table that is written against the slowest state simulated there, differs from ngspice by more than half of signoff's arcs bound of 5 % or 2 ps, whichever is larger. A miss adds the interval's midpoint to the slew index, the load index or both, on each axis whose curvature in the table gives at least a quarter of the interpolation error, and every table of the cell keeps the one grid. The new rows and columns are simulated for every arc, and the centres of the new intervals are checked once more. A centre that then misses the whole bound fails the cell. The numbers are in `[refinement]` of `cells.toml`.

| Key | Value | Meaning |
|---|---|---|
| `bound_pct`, `bound_ps` | 5.0, 2.0 | signoff's arcs bound |
| `share` | 0.5 | the share of the bound that adds a point |
| `rounds` | 1 | rounds that add points |

The JSON summary of each cell lists the centres checked, the transients that refinement took, the points added and the worst centre of the final grid. `reports/char_tt.md` gives them for every cell and flavour of the released library.

### Default groups

A default group takes the slowest side state entry by entry, with that state's slew, so its slew table jumps where the slowest state changes, and no grid interpolates a jump. In XNOR2xp5 and in FAx1 SN, whose side states differ in sense, the interpolated slew of the default group read up to 122 % above ngspice's at interval centres (the project's `make lib` at 7b4bfda), and both cells were left out.

An arc therefore gets a default group only where its side states agree in sense and, at every place where the slowest state changes, the slews of the two states that trade places agree within half the refinement bound, taken at the smaller of the two slews. The tables are bilinear, so the difference of two states is largest and least at the corners of an interval, and every such place meets a grid line. `default_group_rule` in `src/char/default_group.cpp` walks the upper envelope of the states' delays along each row and column of the grid, for each edge, and finds the places between entries as well as at them. Every other arc gets its `when` groups alone. Refinement checks every `when` table and a default table only where one is written, and the rule is applied again to the final grid. The JSON summary of each cell lists each arc under `default_groups` with the reason where its default group is not written, and `reports/char_tt.md` gives those arcs.

### Operating point

Each cell in `cells.toml` names the direct linear solver of its decks (`klu` or `sparse`) and whether a `.nodeset` starts each output at the level that its function gives for the deck's first input state. The input starts low, so a negative unate arc starts its output at the supply and a positive unate arc at ground. Neither choice changes a delay, but either can save or cost run time, and neither helps every cell. `tools/operating-point-study` characterises cells three times with each of the four combinations, takes the least CPU time of each and writes `reports/operating_point_tt.md`. A cell takes the fastest combination where it saves more than 10 % of the CPU time of KLU without a nodeset, and keeps that plain setting otherwise. A cell may give one flavour its own solver or nodeset in a table `[cell.<base>.flavour.<flavour>]`, where that flavour's measurement differs, and a key that the flavour's table lacks comes from the cell's. FAx1 keeps KLU with the nodeset in every flavour. Its probe decks in L collapsed in four arcs without the nodeset, and in R no choice ran every deck (`reports/fax1_timestep.md`). The study fails when `cells.toml` holds another choice than the one measured. A cell without a measured choice cannot be characterised, unless `--solver` and `--nodeset` are given.

When gmin and source stepping fail, ngspice finds the operating point by its transient fallback, bounded by `optran`. The summary line and JSON of each cell count the points that needed it.

### Runs

| Item | Rule |
|---|---|
| workers | `-j`, default the number of cores, one ngspice process with one thread each |
| run folders | `build/run/<corner>/<cell>/w<N>`, locked by each process, so that two jobs never share one |
| output | `<cell>.lib` and `<cell>.json` in `--out-dir`, default `build/lib/<corner>`, while `--out` names the file of a single cell |
| failed cell | the other cells are written, the failed cell gets its JSON summary with its failure and no Liberty, and the process lists each failed cell with its message and exits 1 |
| cell left out by refinement | a cell whose only failure is a centre beyond the bound after the last round of refinement also gets its Liberty as `left_out/<cell>.lib` in `--out-dir`, with the failure on its first line, and its JSON summary names that file as `left_out_liberty`. No check, merge or release reads `left_out/`, `merge` refuses such a file, and `--out` writes none |
| cache | `build/cache/`, keyed by xxHash 128 of the deck, its included files and the ngspice version |
| failed measure or unsettled output | the half period is doubled and the point run again, at most twice, then the cell fails |
| failed operating point | the cell fails at once |
| ngspice limits | `itl1`, `itl2`, `itl4`, `gminsteps` and `srcsteps` by count, `optran` bounded to 2 ns of simulated time |
| stop time | half a maximum step off the step grid, because ngspice 45 stopped with "Timestep too small" at some stop times on that grid |

## Mapping

`tests/cases/design/adder_parity_majority.v` is a small combinational design in one top module, `adder_parity_majority`. It holds a 4-bit ripple adder with carry in and carry out, the parity of a byte and the majority of three inputs.

`synth/map LIBERTY NETLIST` maps the design with one library. Its Yosys script `synth/map.tcl` reads the library with `read_liberty -lib`, flattens and synthesises the design, maps it with `abc -liberty` and writes the netlist with `write_verilog -noattr -noexpr`. The Yosys log goes beside the netlist. `make map` maps the design with the committed library of each flavour in `FLAVOURS`, `lib/tt/workingload_<flavour>_tt.lib`, into `build/map/adder_parity_majority_<flavour>_tt.v`. It maps every library even after one has failed, and fails if any has. `make check` runs it after the sample. The mapped netlists are never committed, so each written library is mapped afresh.

A mapping passes when Yosys reaches the end of its script and every cell of the netlist is a cell of the library. Each failure names the library.

`synth/map` prints the count of each cell type of the netlist. With the libraries of `lib/tt` from the `make lib` run named in `reports/char_tt.md`, `make map` mapped the design in every flavour to the same 21 cells.

| Cell | Count |
|---|---|
| XNOR2xp5 | 15 |
| MAJx2 | 5 |
| INVx1 | 1 |

| Case | Message |
|---|---|
| `yosys` not on the PATH | `yosys is not on the PATH` |
| library file missing | `<library> is missing` |
| library without `INVx1` or `NAND2xp5` of its flavour | `<library> lacks <cell>, which ABC needs to map any design` |
| cells that are not all ASAP7 cells of one flavour | `<library> does not hold the cells of one ASAP7 flavour` |
| Yosys or ABC fails, for example on a garbled library | `yosys failed on <library>:` and Yosys's first `ERROR:` line |
| Yosys fails without an `ERROR:` line, or its log stops early | the exit status or the log |
| a netlist line of a form that the check does not read | the line |
| a cell that the library does not hold | the cell |

ABC fails on the design without `INVx1` (status B) and without `NAND2xp5` (an assertion in `&nf`), so the check looks for `INVx1` and `NAND2xp5` before Yosys runs and names the missing cell. The script turns off the on-disk cache of the SCL that ABC makes of a library, because with it on, Yosys 0.69 mapped with a cell that had been dropped in place from a library file it had read before. The test `yosys_mapping` covers each case on copies of `lib/tt/workingload_R_tt.lib`, and on a stand-in `yosys` for the crash and the unmapped netlists.

## Reduction

`workingload reduce` reduces each net of a SPEF to a pi model, one for the rising and one for the falling edge at the driver. It builds the RC tree of the net from its driver, adds the capacitance of each receiver pin at its sink, finds the admittance moments y1, y2 and y3 bottom-up and takes C1, Rpi and C2 from them, by the rules and formulas of the plan's sections "SPEF" and "Pi model". C1 is the capacitance at the driver and C2 the one behind Rpi.

```
workingload reduce --spef nets.spef --verilog design.v --liberty lib/tt/workingload_R_tt.lib --json nets.json
```

| Option | Content |
|---|---|
| `--spef` | IEEE 1481 SPEF with `*D_NET` blocks |
| `--verilog` | structural Verilog of one module, which gives the cell of each instance |
| `--liberty` | Liberty with the `rise_capacitance` and `fall_capacitance` of each receiver pin |
| `--json` | optional file of the models |

The command prints one line per net and edge with the net, its driver (`inst:pin` or a port), the edge, and C1, Rpi, C2 and Ctotal = C1 + C2 with four decimals. The JSON file holds the same values at full precision in the form `{"spef": ..., "nets": [{"net": ..., "driver": ..., "models": {"rise": {"c1_ff": ..., "rpi_kohm": ..., "c2_ff": ..., "ctotal_ff": ...}, "fall": {...}}}]}`.

| Quantity | Read as | Reported in |
|---|---|---|
| time | `*T_UNIT` in PS or NS | not reported |
| capacitance | `*C_UNIT` in FF or PF, Liberty `capacitive_load_unit` in ff or pf | fF |
| resistance | `*R_UNIT` in OHM or KOHM | kohm |

The driver of a net is its `*I` pin with direction O or, where there is none, its `*P` port with direction I. Each `*I` pin with direction I is a sink whose instance's cell comes from the netlist and whose capacitance comes from the Liberty, `rise_capacitance` in the rise model and `fall_capacitance` in the fall model. A `*P` port with direction O is a sink with only the capacitance that the SPEF gives. A coupling capacitor goes whole to ground at the node of the net that lists it. A net without resistors is lumped at the driver and gets C2 = 0 and Rpi = 0. Names of the form `*12` and `*12:A` are taken from `*NAME_MAP`.

Any error stops the command with exit status 1 and a message of the form `file:line: net NAME: message`, and no JSON file is written. A JSON file left from an earlier run is removed before the SPEF is read, so that it is never taken for the result of a failed run.

| Case | Message |
|---|---|
| resistor loop, including two resistors in parallel and a resistor from a node to itself | `resistor loop`, with one resistor of the loop |
| node not joined to the driver through resistors | `node N is not joined to the driver D by resistors` |
| no driver | `no driver, neither an *I pin with direction O nor a *P port with direction I` |
| two drivers | `two drivers, A and B` |
| unit other than those above | `*R_UNIT has the unknown unit U` (and likewise for the others) |
| line that the reader cannot read | `cannot read 'LINE', expected FORM` |
| instance not in the netlist, or without the pin | `instance I is not in FILE`, `instance I of CELL connects no pin P in FILE` |
| cell, pin or pin capacitance not in the Liberty | `cell C is not in FILE`, `cell C has no pin P in FILE`, `cell C pin P has no rise_capacitance in FILE` |
| bidirectional pin or port | `N is bidirectional, which is not read` |

The reader does not take `*R_NET`, `*D_PNET`, `*R_PNET`, `*DEFINE`, min:typ:max triplets, a `*DELIMITER` other than `:` or more than one entry on a line, and fails on each. It reads `*L_UNIT`, the coordinates and `*L` and `*D` fields of `*CONN` and the total capacitance of `*D_NET`, and uses none of them. The Verilog reader takes one module with a port list, `input`, `output` and `wire` declarations with at most one range, and cell instances with named connections, and fails on anything else, such as `assign`, `inout` or an undeclared net. The unit tests in `tests/unit/net_test.cpp` run on the nets and netlists in `tests/cases/nets/unit/` with their own small Liberty.

## Effective capacitance

`workingload dcalc` finds, for every net of a SPEF whose driver is a cell output pin, the effective capacitance (Ceff) of each arc and output edge, the cell delay at it and the slew passed on at the driver pin. It builds each net's RC tree as `reduce` does, reads the driver's arcs from the Liberty and runs one or both driver waveform models on each arc, edge and input slew. An arc runs from an input pin of the cell, named in a timing group's `related_pin`, to the output pin. The rise edge uses the rise pi models and the `cell_rise` and `rise_transition` tables, and the fall edge the fall ones.

The current model drives the whole RC tree of the net, every SPEF resistor and capacitor with coupling capacitance to ground and the nodes across a 0 ohm resistor joined into one. Each receiver pin loads its node with its `receiver_capacitance1` of the edge until that node crosses the delay threshold and with its `receiver_capacitance2` after it, each looked up at the sink's own slew, because a receiver draws most of its Miller charge after its own output starts to switch and the tree gives each sink its own waveform. An output port adds no pin capacitance. `dcalc` also reduces the tree to three pi models. The one with each receiver's whole-swing `rise_capacitance` or `fall_capacitance`, as `reduce` gives it, gives the lumped delay and the first pass's sink slew. The one with `receiver_capacitance1` before the threshold takes the ramp model and the choice of the slowest state, and the one with `receiver_capacitance2` stands beside it. Each stage runs twice. In the first pass every sink takes the slowest state's table slew at the input slew and the whole-swing C1 + C2. In the second each sink takes the slew that the first pass's tree integration gave it. Where the current model did not run, a sink takes sqrt(pin slew^2 + (ln 9 x Elmore delay)^2) with the ramp's pin slew and the Elmore delay with whole-swing pin capacitance. The stage's result is the second pass's, and the first pass's delay and pin slew stand beside it.

The side states of an arc are its `when` groups, or its default group where it has no `when` group, as for INVx1. A default group beside `when` groups holds the slowest state entry by entry and is not a state of its own, and an arc may have `when` groups alone, as XNOR2xp5 does. Each stage takes the slowest state, the one whose delay table is largest at the input slew and the C1 + C2 of the pi model before the threshold, the first in the file on a tie, and both models run on that state's tables.

At each driver pin, edge and input slew, the slew passed on is the largest over every arc and side state that reaches the pin edge, each on its own, as OpenSTA keeps it where it reads `when` groups without case analysis. Each state's slew table is read at the input slew and at the Ceff of its own arc's stage, the current model's where it ran and else the ramp's. Passing on the slowest state's own slew instead can be far off where two states tie in delay (row RD1 of the design review, 13.8 ps against 41.2 ps for XNOR2xp5_R from B at 120 ps). A pin edge of which a stage was skipped gets no pin slew. The test `rd1_opensta` holds this figure against OpenSTA on the case of `tests/cases/rd1`.

| Model | Driver waveform | Ceff | Cell delay |
|---|---|---|---|
| `current` (default) | a current source that depends on time and pin level, from ngspice runs of the arc into lumped loads, integrated with the net's whole tree as load | the charge that the driver has delivered when its pin crosses the delay threshold, over that share of the swing | delay table at the input slew and Ceff |
| `ramp` | a straight ramp whose 10 to 90 % time is the table slew at the present Ceff | the charge of the pi model when the ramp reaches half the swing, over half the swing, iterated until it moves by less than 0.01 % | delay table at the input slew and Ceff |

### Current model

For each arc, side state and slew index point that a stage needs, one deck runs the driver's transistor netlist into 22 lumped loads, geometric from the cell's `current_load_ff` in `cells.toml` (0.05 fF for xp5 and x1 cells, 0.1 fF for BUFx4f and MAJx2) to the arc's last load index. Each transient carries a rising and a falling input edge, and `.measure` gives the time at which the output crosses each level from 1 to 95 % of the swing in steps of 1 %, counted from the input's threshold crossing. These are the data of a CCS output current table. Each load's half period is the input ramp and three times the table's delay plus slew at that load, taken linearly in load between the first and the last load index, and at least 50 ps. The decks go through the worker pool and the cache in `build/cache`, and nothing of them is committed. An output that has not settled within 1 % of the swing before each edge fails the deck.

At a level, each load's current is its capacitance times the swing over the time between the neighbouring levels. The current source at a time and level interpolates each load's crossing time and current linearly between levels, and the current linearly in time between the two loads that cross that level around that time. A pin that runs ahead of the smallest load takes that load's current at its level. The driver node of a distributed line can be lighter than the smallest load, and the smallest load lies far below the cell's own output capacitance, so a lighter one hardly moves the driver's current. A pin that runs more than 0.05 ps behind the largest load is an error, with one exception. Once the pin has crossed the delay threshold, a pin behind the largest load takes that load's current at its level, because near the top of the swing the driver's current is small while the far tree still draws, and the pin of a shielded net can then trail a lumped load larger than the whole tree. Above 95 % of the swing, the last level of the data, the current falls linearly to zero at the rail, as the driver then works as a resistor to it, so that the far sinks reach their upper slew threshold. The tree's capacitance with every receiver before the threshold must lie within the loads of the data.

Below 1 % the current depends on time alone, and the loads' crossings of 1 % give the charge drawn against time. Every node starts at the level that the smallest load's charge gives when spread over the tree, and the tree takes that charge until its pin reaches 1 %. From there the integration takes steps of 0.05 ps with the current at the middle of each step, until the pin and every sink have crossed the delay threshold and both slew thresholds. Each step is one TR-BDF2 step of the tree as a linear RC network, a trapezoidal stage and a second-order backward stage, which is L-stable, so that a node behind a small resistance settles without ringing. Each stage solves the tree in its elimination order, from the leaves into the driver node and back, in time linear in the nodes. A step in which a sink crosses the delay threshold is cut at the crossing, and that sink's capacitance switches there. Ceff is the charge delivered when the pin crosses the delay threshold, over that share of the swing, and it must lie between the capacitance of the driver node and the tree's whole capacitance. It lies below the pi model's C1 where a fast edge drives a distributed line, because C1 is what the pi model makes of the early load (review row RT1). The bound of C1 to C1 + C2 holds for the ramp alone. The pin slew and each sink's slew are the integrated times between the slew thresholds over the derate, and each sink's delay is its crossing of the delay threshold, from the input's threshold crossing.

| Limit | Value | Action |
|---|---|---|
| nodes of a tree after 0 ohm resistors are joined | 4000 | a larger tree is an error that names the net |
| step | 0.05 ps | |
| steps of one integration | 2,000,000 | a pin or sink that has not crossed its last threshold by then is an error |

A uniform line of 4000 nodes, 20 kohm and 10 fF from INVx1_ASAP7_75t_R into one INVx1 pin at 20 ps, took 4.7 CPU s for its four integrations (two passes and two edges, 24,147 steps), 49 ns a node and step, in a one-off `dcalc` run at 834b8b7 on a SPEF written by a throwaway script and not committed. On the held-out set the integrations took 36.0 CPU s, 1.34 % of the CPU time of the current data's simulated transients (`reports/held_out_tt.md`, from `make validate` at bff6aa5).

The smallest loads lie far below the cell's own output capacitance, and ngspice can order their crossings of the first levels either way by a few femtoseconds. At a level where a load crosses no later than a smaller one, within 0.05 ps, the larger load is passed over there. A larger reversal is an error.

The current data are taken in the stage's slowest state, chosen at the input slew, at each of the one or two slew index points around it, and taken again in the second pass where its pi model there makes another state the slowest. At an input slew between two index points, each point gives its own Ceff, pin delay and slew and each sink's delay and slew, and these are linear in the slew between them. The cell delay is then the delay table at the input slew and that Ceff.

A Ceff below the first load index of the table is read by linear extrapolation from the first two index points, as OpenSTA does, and the same holds for C1 + C2 and for the slew tables. Both models mark a Ceff so read (`extrapolated` in the JSON, `yes` in the column `extrap`). A load above the last index stays an error. In a trial on INVx1_L rising at 6.67 ps with lumped ngspice runs, the extrapolation from 0.72 and 1.44 fF gave delays within +0.2, +0.4 and +0.8 % at 0.5, 0.35 and 0.2 fF (the plan's table of error terms), and the held-out gate holds such stages like any other.

The charge rule was chosen over a matched rule by the driver model study on the pi model, and the study run on the whole tree (`reports/ceff_driver_models.md`, from `tools/ceff-study` at 39dc1ee) confirms it. The matched rule takes the lumped load whose own waveform crosses the delay threshold when the integrated pin does, and `dcalc` reports it as `matched_ceff_ff`. Over the 7406 compared stages of that run, eleven distributed lines of 4 to 32 sections among their nets, the charge rule on the tree has a median error of 0.51 % with 32 misses of 5 % or 2 ps, the matched rule 1.54 % with 868, and the ramp on the pi model 1.46 % with 967. The ramp's worst stage, INVx1_ASAP7_75t_R falling at 5 ps on the 32-section `strong_invx1_ladder32`, reads +65.89 %, where the tree Ceff of 0.899 fF lies far below the pi model's C1 of 1.747 fF. In 1101 stages the tree Ceff lay below the first load index, and none of them missed. The trial's worst net, BUFx4f_ASAP7_75t_R rising at 10 ps into 2 fF, 1 kohm and 60 fF (`pi_bufx4f_1k_60f`), reads +4.50 % against ngspice, where the trial read +6.3 % with 11 loads and +4.3 % with 22. The 32 misses stand in `signoff/pending` as `plan:ceff:current_development`. Eighteen lie on `moderate_invx1_xnor2xp5_rise_fall`, whose load is three XNOR2xp5 B pins, nine on `pi_invx1_4k_10f` at 5 ps, and five with XNOR2xp5 at 320 ps on strongly shielded lines.

The figure that `dcalc` reports is held against a second simulation, `workingload validate`, at one point in `make check`. On the net of `worked_example` with BUFx4f_ASAP7_75t_R at 20 ps, the current model on the tree gives a cell delay of 25.33 ps rising and 25.90 ps falling, and validate gives 25.27 ps and 25.85 ps, +0.25 % and +0.18 % (`dcalc` and `validate` on `tests/cases/validate_sample.stages` at 834b8b7, as `make validate-sample` runs them). The unit tests hold the integration against a closed form and a second simulation.

| Test | Second calculation |
|---|---|
| `TreeNetwork.StepCurrentIntoAPiModelAgainstItsClosedForm` | the closed form of a step current into C1, R and C2 |
| `TreeNetwork.ThreeNodeTreeAgainstNgspice` | ngspice with an ideal current source into a driver node with two branches, each node's crossing within 0.3 % |
| `TreeCeff.PiModelAgainstDirectIntegration` | a Runge-Kutta run of the same pi model and analytic driver |
| `TreeCeff.LiesBelowC1OfThePiModelOnADistributedLine` | the pi model's C1 of a 16-segment line, which the tree Ceff of a fast driver lies below |
| `TreeCeff.EachSinkSwitchesAtItsOwnCrossing` | the same tree without the switch, in both orders of the two sinks' crossings |
| `TableLookup.ExtrapolatesBelowTheFirstLoadIndexAndRefusesAboveTheLast` | a hand calculation from the first two load points, off the grid in slew |

### Ramp model

The ramp model is the plain reading of the iteration in "Effective capacitance and resistive shielding" (section "How the Tool Finds Ceff"). It starts at Ceff = C1 + C2, looks up the slew table at the input slew and Ceff, and takes a straight ramp whose full time is that slew divided by the share of the swing it spans, 0.8 for 10 to 90 % slews. Ceff is set to the charge the pi model has drawn when the ramp reaches half the swing, over half the swing, and the step repeats until Ceff moves by less than 0.01 % of itself. An arc that has not settled after 50 steps and a Ceff outside C1 to C1 + C2 are errors. A net with Rpi or C2 of zero gets Ceff = C1 + C2 without a step. A ramp misses the fast start of the driver pin while only C1 loads it, so the model underestimates the delay on shielded nets. It is kept as a reference beside the current model.

### Command

```
workingload dcalc --spef nets.spef --verilog design.v --liberty lib/tt/workingload_R_tt.lib --slew 20 --json stages.json
workingload dcalc --stages cases.stages --liberty lib/tt/workingload_R_tt.lib --model current --model ramp -j 8
```

| Option | Content |
|---|---|
| `--spef`, `--verilog` | as for `reduce` |
| `--slew` | input slew at the driver's related pin in ps, once for each slew |
| `--stages` | a list of cases in place of the three above, one `SPEF VERILOG SLEW_PS...` a line, paths relative to the list's folder, `#` starting a comment |
| `--liberty` | Liberty with the driver tables and each receiver pin's capacitance and `receiver_capacitance` group, once for each file; several files are read as one library and must agree in units, slew thresholds and derate |
| `--model` | `current` or `ramp`, once for each, default `current` |
| `--config`, `--corner` | cells and corner of the current data, default `cells.toml` and `tt` |
| `-j`, `--build`, `--no-cache` | workers, build folder and cache of the current data |
| `--skip-unfit` | list a stage as skipped, instead of failing, where its C1 + C2 or Ceff lies above the load index of its tables, a sink's slew lies outside its receiver's `receiver_capacitance` index, or a receiver pin has no `receiver_capacitance` group |
| `--whole-swing-receivers` | load each receiver with its whole-swing `rise_capacitance` or `fall_capacitance` throughout, as the fixed-capacitor tree of `validate` does, for a comparison with ngspice's own Ceff |
| `--json` | optional file of the results |
| `--held-out`, `--spec` | refuse a slew that lies within `index_clearance` of `[held_out]` in the specification's accuracy limits, default `spec/accuracy.toml`, of its interval from a slew index point of the driver arc's tables |

The command prints one line per stage and model with the driver cell, the arc as "A to Y", the side state taken (`-` for a default group), the edge, the input slew, C1, Rpi and C2 of the pi model before the threshold, its Ctotal, Ceff, Ceff/Ctotal, the delay at Ceff, the lumped delay at the whole-swing Ctotal, the driver-pin slew, the extrapolation mark, the number of steps, and the first pass's delay and driver-pin slew. The lines of the two models stand one under the other, so that C1, Rpi and C2, the ramp's Ceff and the tree's Ceff read side by side. The driver-pin slew is the integrated pin slew in the current model and the table slew at Ceff in the ramp model. A second table gives one line per driver pin, edge and input slew with the slew passed on and the arc and state that gave it, and a third one line per stage and receiver pin with the slew and two capacitances that its receiver took in the second pass and the tree's delay and slew at that sink. A net driven from a port and a skipped stage get a line each, and the last lines give the decks, transients and CPU time of the current data and, apart from them, the integrations, steps and CPU time of the tree integration. The JSON file holds the same records at full precision. A stage's `c1_ff`, `rpi_kohm`, `c2_ff` and `ctotal_ff` give the pi model before the threshold, `after` and `whole_swing` the other two, `sinks` each receiver pin's `sink`, `cell`, `slew_ps`, `receiver_capacitance1_ff` and `receiver_capacitance2_ff`, and `first_pass` the first pass's `sink_slew_ps`, `state` and each model's `delay_ps` and `driver_slew_ps`. Every stage, pin slew and skipped entry names its case by `spef` and `verilog`, since a stage list may pair one SPEF with several netlists. The stages also carry their `state`, a list `pin_slews` holds `spef`, `verilog`, `net`, `driver`, `driver_cell`, `edge`, `input_slew_ps`, `slew_ps`, `arc` and `state`, and the file gives the current model's side state, index points, matched Ceff and pin delay, `extrapolated`, `driver_node_ff`, `tree_total_ff`, `nodes` and each sink's `sink`, `cell`, `delay_ps` and `slew_ps`, the cost of the current data per cell and, under `tree_integration`, the integrations, steps and CPU seconds of the tree.

An input slew outside the table's slew index, a load above its load index, a tree of more than 4000 nodes, a sink slew outside its receiver's `receiver_capacitance` index or a receiver pin without that group (each named by net, sink, cell and slew, design review row RD2), a garbled `receiver_capacitance` group, a driver cell or output pin missing from the Liberty, an input pin named in the output's function with neither a default nor a `when` group, an output pin with no timing group from an input, two default groups of one arc, a missing unit or threshold, an unknown or repeated model, a driver cell without `current_load_ff`, every error of `reduce`, of the current data or of either model stop the run, and no JSON file is left behind.

### Shielding trend

`tools/shielding-trend`, run by `make dcalc`, checks two consequences of resistive shielding with the current model. On the net of `worked_example`, drivers with a slower output edge must see a larger Ceff/Ctotal, each step by at least 1 % of the lower value, which is a hundred times the iteration's tolerance. The drivers are BUFx4f in SL, L and R and XNOR2xp5 in R (`tests/cases/trend/`), ordered by their integrated driver-pin slew. On every development net of `tests/cases/nets/` that is not lumped, with its own driver from the R library at 20 ps, the delay at C1 + C2 must lie above the delay at Ceff. A stage that `dcalc` skips because its Ceff lies above the tables' last load index is printed as not checked.

### Against OpenSTA

`tools/opensta-compare` runs OpenSTA's default delay calculator through `sta/dcalc.tcl` on the same Liberty and SPEF as `dcalc --model current`, and compares Ceff and cell delay of every arc, edge and input slew. OpenSTA prints one `report_dcalc` block for each timing group, and the comparison takes the group with the largest delay, as OpenSTA's path search does. The development nets of `tests/cases/nets/` run at 20 ps in each flavour, with the cells renamed from R, and the held-out cases at their held-out slews with their own flavour's library.

| Figure | Limit |
|---|---|
| Ceff | `opensta.ceff_pct` of OpenSTA's value |
| cell delay | the larger of `opensta.stage_delay_pct` of OpenSTA's value and `opensta.stage_delay_ps` |

A case, net and driver cell that misses either limit at any arc, edge or slew stands in `signoff/pending` as `opensta:CASE/NET/CELL` with its worst Ceff and delay difference and the run. These rows are listed differences between two tools, not accuracy gates. The run fails on a miss that no row lists, on a listed key that now agrees and, in a whole run, on a listed key that matches nothing. A stage that `dcalc` skips counts as a miss with its reason. `make opensta`, in `make check`, runs the development nets and the held-out CI sample, with the sample's `dcalc` JSON from `make held-out-sample`. `make validate` runs the whole held-out set on its own `dcalc` JSON.

The two tools differ by design in two places. OpenSTA 3.1.0 loads every receiver with its whole-swing pin capacitance, because it passes over the pin-level `receiver_capacitance` group (`plan:sta:receiver_capacitance`), and its Ceff comes from its own driver model. `reports/opensta_dcalc.md` sets both tools beside ngspice where `validate` has run the same stage, and at the worst stage of each tool it gives dcalc's C1, Rpi and C2, the ramp's Ceff, the tree Ceff and OpenSTA's Ceff, so its held-out `dcalc` JSON must carry the ramp model, as that of `make validate` does.

A net without resistance is one capacitance. OpenSTA prints it far (`C2=0 Rpi=0 C1=total`), and `reduce` puts it near the driver. Where Rpi is zero on both sides for every edge, `tools/dcalc-compare` compares the total capacitance within the same bound, and each side must hold all of it in one element. `tests/cases/nets/lumped_invx1_no_resistance` is such a net, with a 0 ohm resistor, because OpenSTA drops the receiver of a SPEF net without a `*RES` section. The ramp's Ceff of such a net is C1 + C2 on both sides.

### Driver model study

`tools/ceff-study` compares the driver models of `dcalc` with ngspice on the RC cases of `tests/cases/nets`. For each driver of the study and each cell-driven net of a case, it writes a copy of the case's netlist into its output folder in which every cell takes the driver's flavour and the net's driver instance becomes the driver cell. The driver's first input takes the net of the old instance's first input, its other inputs go to the port `side`, which is added where it is missing, and the SPEF is copied beside the netlist. A pair fits when, on both edges, C1 + C2 from `workingload reduce` lies at or below the driver's last load index, since `dcalc` reads a smaller load by linear extrapolation. Each flavour then runs one `dcalc` with the current and ramp models and `--skip-unfit` and one `validate` over the stage list of its fitting pairs, at the input slews 5, 10, 20, 40, 80, 160 and 320 ps, each of which must be an index point of the driver's tables. The study reads every input-to-output arc of the driver, from its default group or, where it has none, from its `when` groups. Each `dcalc` stage of a pair's net, which names the side state that `dcalc` took, is joined with the `validate` row of ngspice's slowest side state, and a stage without its row, or a row without its stage, fails the study. A stage that `dcalc` skipped, because a Ceff lay above the driver's last load index, is listed with the pairs that do not fit. Rows of the other net of a two-net case are dropped.

| Driver | Flavours |
|---|---|
| BUFx4f, XNOR2xp5 | R, L, SL |
| INVx1, MAJx2, AOI22xp5 | R |

```
tools/ceff-study --jobs 8
tools/ceff-study-report build/study/study.json --char-json build/lib/tt/*_ASAP7_75t_*.json > reports/ceff_driver_models.md
```

| Option | Content |
|---|---|
| `--tool` | the workingload binary, default `build/cmake/workingload` |
| `--out` | output folder, default `build/study`, which gets `study.json` and a folder per flavour with the copies, stage list and JSON files |
| `--jobs` | ngspice workers of `dcalc` and `validate`, default the number of cores |
| `--case`, `--driver` | only these cases and driver cells, for tests and smoke runs |
| `--use-cache` | let `dcalc` take current data from the cache, whose CPU time then counts only the transients run |
| `--skip-validate`, `--validate-json FLAVOUR FILE` | run `dcalc` alone, or read a flavour's `validate` JSON from a file, for tests |

`study.json` holds the run's commit, command line, tool and jobs, one row per joined stage with the pi model, tau, ngspice's cell delay, driver slew and slowest state, the lumped delay and both models' results, the cost of the current data per cell and of `validate` per flavour, and the pairs that did not fit with their reasons. Every `validate` row must name its case by the copied SPEF in a field `spef`, as `dcalc`'s stages do, because the net names repeat across cases.

`tools/ceff-study-report` writes the report from `study.json`. It takes the CPU time of characterising each driver from per-cell JSON summaries (`--char-json`, key `cpu_seconds`) or from the CPU s column of `reports/char_tt.md` (`--char-report`), and fails on a missing or garbled file, a row without a needed key and a study run with `--skip-validate`. Its tables of worst stages give C1, Rpi and C2 of each stage's pi model, the ramp's Ceff and the tree Ceff of the current model beside the delays, with a mark on a Ceff that lay below the first load index, so a row needs both models' `ceff_ff` and `extrapolated`. The unit test `ceff_study` covers the swap, the fit rule, the join and the report with a stand-in for workingload.

## Planted faults

Each planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff's faults check applies each to a copy of the project, rebuilds the tool there once with the fault's build step and runs its command, which passes on a clean copy and must fail under the patch with the message given. signoff runs the command on the clean copy without the build step, so no command builds, and the clean copy uses the tool as `make check` built it. The faults of the pi model run the comparison with OpenSTA on `strong_bufx4f_kohm`, a strongly resistive net written with `*R_UNIT 1 KOHM`. That comparison also holds each stage's ramp Ceff to the ramp on OpenSTA's pi model, so the swap of C1 and C2 is caught twice, by the near and far capacitance and by the ramp's Ceff, which still reads the pi model while the current model drives the whole tree. The near capacitance's line comes first, and the fault's message names it. The fault of the driver model runs `make ramp-fault-cases`, which is `validate`, `dcalc` and the held-out gate as `make held-out-sample` runs them, on the cases of the CI sample in `tests/cases/held_out/ramp_fault.stages`. On those two cases the current model passes every stage and the ramp misses every stage, and the fault's comment in `signoff/workingload.toml` gives the figures of the run that chose them. The gate of the whole sample stays in `make held-out-sample`.

| Patch | Bug | Message |
|---|---|---|
| `swap_c1_c2.patch` | C1 and C2 of the pi model swapped | `strong_bufx4f_kohm rise near` |
| `rpi_ohms.patch` | resistance under `*R_UNIT KOHM` read as ohms | `strong_bufx4f_kohm rise resistance` |
| `ramp_default.patch` | the ramp, the reference model, made `dcalc`'s default | `no row of the pending list names it` |

## Validation

`workingload validate` runs each driver arc of a net at transistor level in ngspice, with the driver cell driving the net's full RC tree and the real receiver cells at its sinks. It measures the cell delay and slew at the driver pin and the delay and slew at every sink, which are the figures that the plan's section "Validation" holds the Ceff iteration against.

### Deck

Each deck is made from `decks/validate.sp` and holds one driver instance, one of its arcs and one side state, with one transient for each slew of the case.

| Part | Content |
|---|---|
| netlist | the driver cell and every receiver cell, each `.subckt` once, prepared as `char` prepares them, in `build/netlists/<corner>/validate/` |
| settings | the corner's `.temp`, the `.option` lines and `optran` count limits of the arc decks, and KLU without a nodeset (see "Operating point of the validation decks") |
| driver | the driver instance, with the arc's input from a ramp and each side input from a source at the side state's level |
| wires | every SPEF resistor and capacitor of every net that the driver instance drives, each written once, with coupling capacitors to ground as `reduce` takes them |
| receivers | each receiver cell at its sink, with its other inputs at the first side state of that pin for the first output that depends on it, and each of its outputs loaded by 1 fF |
| port sinks | only what the SPEF gives |

Every output of the driver is loaded by its own net, so that FAx1 carries its CON and SN nets in every deck, and a driver output without a net in the SPEF is an error. The input is a straight ramp whose 10 to 90 % time is the slew. Its full time is the slew divided by the span of the kit header's slew thresholds and multiplied by its slew derate, as in the arc decks. The input rises at the first edge and falls at the second, so one transient gives both output edges.

| Figure | Definition |
|---|---|
| cell delay | the input crossing the kit header's input threshold to the driver pin crossing its output threshold |
| driver slew | the driver pin from the lower to the upper slew threshold, divided by the slew derate |
| sink delay | the input crossing its input threshold to the sink crossing the output threshold |
| sink slew | as the driver slew, at the sink |

The first half period is 50 ps plus the input ramp plus seven time constants of the driver's nets. A net's time constant is its Elmore delay to its furthest node, with each receiver pin taken as 1.2 fF, plus a driver resistance times the net's whole capacitance. The driver resistance is 300 ps over the driver's largest load index, because the kit sizes each cell's load index to its drive. At that load the output time constant of the set's cells lies between 130 and 270 ps in the committed R tables. Each point checks that the driver pin and every sink lie within 0.5 % of the swing of their rail when the second edge starts and at the stop time. A point whose measure failed or whose nodes had not settled runs again with its half period doubled, at most twice, and then fails with the node named. The stop time lies half a step off the grid of maximum steps, as in the arc decks.

The decks run on one worker pool with the cache in `build/cache/` and one run folder a worker in `build/run/validate/<corner>/`, locked by the process. A deck whose operating point failed is not run again.

### Command

```
workingload validate --spef nets.spef --verilog design.v --slew 20 --slew 80 -j 3 --json stages.json
workingload validate --stages tests/cases/validate_sample.stages -j 3 --json build/validate_sample.json
```

| Option | Content |
|---|---|
| `--spef`, `--verilog` | the nets and the netlist that gives each instance's cell, as for `reduce` |
| `--slew` | input slew at the driver's arc input in ps, once for each slew |
| `--stages` | a list of cases in place of `--spef`, `--verilog` and `--slew` |
| `--config` | cells and corners, default `cells.toml` |
| `--corner` | corner of the config, default `tt` |
| `-j`, `--jobs` | ngspice workers, default the number of cores |
| `--build` | build folder, default `build` |
| `--no-cache` | runs every deck even where a cached result exists |
| `--solver`, `--nodeset` | the remedy of every deck, for the operating-point study only |
| `--json` | optional file of the results |
| `--held-out LIBERTY`, `--spec` | the same refusal against the slew index of each driver arc in these Liberty files, once for each file, before any deck runs |
| `--reduction` | the fixed-capacitor tree and pi model runs beside the reference (see "Reduction runs"), and needs `--liberty` |
| `--liberty LIBERTY` | the receivers' `rise_capacitance` and `fall_capacitance` for `--reduction`, once for each file, with no `--held-out` file read for it |

A stage list holds one case a line, `SPEF VERILOG SLEW_PS...`, separated by white space. A `#` starts a comment, and paths are taken relative to the list's folder. A missing SPEF or Verilog, a line of fewer than three fields, a slew that is not a positive number and a list without a case are errors that name the file and line.

For every net of a SPEF that a cell instance drives, each input pin of the driver cell that has side states for the net's output is an arc, and every side state of the arc runs at every slew. A net driven from an input port is skipped and listed. Driver and receiver cells may be of any flavour that `cells.toml` configures, and their functions and thresholds come from the kit Liberty. The command prints one line a row and then the skipped nets and the run's transients, CPU time and fallbacks. The JSON file holds `corner`, `transients`, `cached_transients`, `cpu_seconds`, `operating_point_fallbacks`, `stages` with one object a row and `skipped` with the `spef`, `verilog`, `net`, `driver` and `reason` of each skipped net.

| Column | Content |
|---|---|
| `spef` | the case's SPEF |
| `verilog` | the case's netlist, which tells apart two cases of one SPEF |
| `net`, `driver`, `driver_cell` | the net, its driver as `inst:pin` and the driver's cell |
| `arc`, `state` | the arc as "A to Y" and the side state as `B=1,CI=0`, empty for a single-input cell |
| `edge` | the output edge, `rise` or `fall` |
| `input_slew_ps` | the input slew |
| `cell_delay_ps`, `driver_slew_ps` | delay and slew at the driver pin |
| `slowest` | true for the state with the largest cell delay of its case (SPEF and netlist), driver, driver cell, net, arc, edge and slew, the first state in `side_states` order on a tie |
| `operating_point_fallback` | true where ngspice found the operating point only by its transient fallback |
| `sinks` | for each sink its `pin` (`inst:pin` or the port), `delay_ps` and `slew_ps` |

Any error stops the command with exit status 1 and a message that names the file and line, net, cell, deck or point, and no JSON file is written.

| Case | Message |
|---|---|
| garbled SPEF or Verilog | the reader's message, as for `reduce` |
| cell missing from `cells.toml` | `FILE:LINE: net N: cells.toml has no [cell.BASE]` |
| slew not positive | `SPEF: input slew S ps is not positive` |
| driver output without a net | `FILE:LINE: net N: output O of driver I (CELL) drives no net of the SPEF` |
| two pins of one receiver on the driver's nets, or a net that feeds its own driver | the pin and the receiver |
| ngspice error, such as a failed operating point | `DECK: ngspice failed` with ngspice's lines and the log |
| failed measure or unsettled node after two doublings | `DECK: point P at S ps:` the measure or node `after the half period was doubled 2 times` |
| receiver cell in no `--liberty` file, with `--reduction` | `FILE:LINE: net N: sink I:P: cell C is not in` the files |
| Ceff of the fixed-capacitor tree not positive | `DECK: point P gives a E Ceff of X fF from a charge of Q fC` |

### Reduction runs

With `--reduction`, every job runs into two more loads beside the reference deck, so that a report can split each error into the reduction's share and the driver model's share. The fixed-capacitor tree keeps the driver and every SPEF resistor and capacitor and puts a capacitor of the receiver's whole-swing pin capacitance at each receiver's sink in place of the cell, `rise_capacitance` from the `--liberty` files for the output's rise edge and `fall_capacitance` for its fall edge. The pi model drives C1, Rpi and C2 of each net's pi model of the same edge, as `reduce` gives it with the same capacitances. Only the reduction differs between these two runs, and only the receivers between the fixed-capacitor tree and the reference, which stays the gate's reference with the same deck text as without the option. An output port sink adds no capacitance. Each transient carries both output edges and the capacitances differ by edge, so each slew of each of the two runs is simulated once with the rise capacitances, keeping the output's rise edge alone, and once with the fall capacitances, which gives four transients beside each reference transient. A driver with two outputs loads each net with the capacitances of that net's own edge at the same input edge, or of the kept edge where that net does not switch. The decks are named after the reference deck with `.fixed_tree.rise`, `.fixed_tree.fall`, `.pi.rise` and `.pi.fall`, and they take the same window, settle check and retries.

The fixed-capacitor tree also gives ngspice's own Ceff. A 0 V source `vcharge` sits between the driver's output port and the net's driver node. Ceff is the charge that it carries into the net from the start of the input edge until the driver pin first crosses the output delay threshold, divided by the voltage from the rail to that threshold, which is half the swing at the kit's 50 % thresholds. Current into the net counts positive, so the charge of a falling output is negative and its sign is turned, and a Ceff that is not positive is an error. The deck integrates the current with `integ()` and reads the integral at both ends with `meas ... find`, because a `meas ... integ` whose end names a crossing that failed prints errors that fail the whole point rather than the one measure.

Each row then carries two more keys, and without the option they are absent. Delays and slews have the definitions of the reference row, from the input's threshold crossing. The printed table adds the same figures as columns, with each sink's delay and slew on the fixed-capacitor tree in parentheses. The run's transients and CPU seconds cover all decks.

| Key | Content |
|---|---|
| `fixed_tree.cell_delay_ps`, `fixed_tree.driver_slew_ps` | delay and slew at the driver pin into the fixed-capacitor tree |
| `fixed_tree.ceff_ff` | ngspice's Ceff there |
| `fixed_tree.sinks` | each sink's `pin`, `delay_ps` and `slew_ps` there |
| `pi.cell_delay_ps`, `pi.driver_slew_ps` | delay and slew at the driver pin into the pi model |

`make validate` passes `--reduction` with the three written libraries. `make validate-sample`, `make held-out-sample` and `make ramp-fault-cases` do not, for CI time. The cost below was measured with the tool of commit c368967 at `-j 3` with `--no-cache`, one run each, on this 8-core machine with other runs sharing it. The four held-out cases are `strong_nand2xp5_r_branch`, `moderate_aoi22xp5_r_branch`, `strong_majx2_r_line` and `strong_invx1_l_comb` at 6.67 and 53.33 ps.

| Stages | Option | Transients | CPU (s) | Wall (s) |
|---|---|---|---|---|
| `tests/cases/validate_sample.stages` | none | 8 | 2.6 | 2.4 |
| `tests/cases/validate_sample.stages` | `--reduction` | 40 | 17.3 | 9.7 |
| four held-out cases | none | 42 | 64.2 | 23.4 |
| four held-out cases | `--reduction` | 210 | 150.7 | 52.5 |

A reduction transient holds the driver cell alone and is mostly cheaper than the reference's, but BUFx4f_ASAP7_75t_R on `worked_example` took most of the sample's extra time. Without receiver cells its fixed-capacitor tree decks reached the operating point only by source stepping, and its pi model's fall deck only by the transient fallback at all four slews. On the whole held-out set, `make validate` at bff6aa5 ran 6960 transients with `--reduction` in 905 s wall at 8 jobs, where the run at 85552d2 ran 1332 reference transients of 8 fewer cases in 961 s with other runs beside it.

### Operating point of the validation decks

Validation decks use KLU without a nodeset. The choice was measured on three development nets at 5, 20 and 80 ps with the tool of commit 07f99d0, one transient a deck, each deck once with each remedy in three repetitions, three decks at a time in build folders of their own with an empty cache. The machine was running other jobs, and the repetitions of one deck lay up to 84 % apart in CPU time, 40 % in the median. Each deck ran with this command.

```
build/cmake/workingload validate --spef tests/cases/nets/NET.spef --verilog tests/cases/nets/NET.v --slew SLEW \
    --solver SOLVER --nodeset NODESET --no-cache -j 1 --build build/opstudy/REPEAT/SOLVER-NODESET-NET-SLEW \
    --json build/opstudy/REPEAT/SOLVER-NODESET-NET-SLEW/result.json
```

Each entry gives the least CPU time of the repetitions and the number of points whose operating point came from the transient fallback. The nodeset puts every net node and receiver output at its level before the first edge. The last column gives the largest difference of any delay or slew, at the driver pin or a sink, between the remedies.

| Net | Slew (ps) | KLU | KLU with nodeset | sparse | Difference |
|---|---|---|---|---|---|
| `moderate_bufx4f_pi40` | 5 | 2.32 s, 1 | 2.39 s, 1 | did not finish | |
| `moderate_bufx4f_pi40` | 20 | 2.18 s, 1 | 2.27 s, 1 | 1.50 s, 0 | 0.000 % |
| `moderate_bufx4f_pi40` | 80 | 2.69 s, 1 | 2.96 s, 1 | did not finish | |
| `moderate_bufx4f_line` | 5 | 3.21 s, 0 | 4.42 s, 0 | 6.00 s, 0 | 0.000 % |
| `moderate_bufx4f_line` | 20 | 4.11 s, 0 | 3.46 s, 0 | 6.10 s, 0 | 0.000 % |
| `moderate_bufx4f_line` | 80 | 3.46 s, 0 | 4.61 s, 0 | 13.84 s, 0 | 0.001 % |
| `moderate_invx1_chain` | 5 | 0.09 s, 0 | 0.08 s, 0 | 0.09 s, 0 | 0.000 % |
| `moderate_invx1_chain` | 20 | 0.10 s, 0 | 0.09 s, 0 | 0.10 s, 0 | 0.000 % |
| `moderate_invx1_chain` | 80 | 0.11 s, 0 | 0.13 s, 0 | 0.13 s, 0 | 0.000 % |

Under both KLU remedies, `moderate_bufx4f_pi40` reached its operating point only by the transient fallback, and the nodeset of its driver pin and far node did not change that. Its delays there agree with the sparse solver's, which converged directly. The sparse decks of `moderate_bufx4f_pi40` at 5 and 80 ps were still in their one transient after 10 CPU minutes each, where KLU took under 3 s, and were stopped there, because ngspice stops on no count in that state. The 5 ps transient took 1,243 time points and 0.9 s up to 1.2 ns, but 2,819 points and 10 s up to 1.3 ns, long after its output had settled. The sparse solver is therefore out, and the nodeset is out because it avoided no fallback and saved no time beyond the spread. A row whose operating point came from the transient fallback says so, and `optran` bounds that fallback to 2 ns of simulated time.

### Sample and tests

`make validate-sample` runs `tests/cases/validate_sample.stages` into `build/validate_sample.json`, and `make check` runs it. The unit tests in `tests/unit/validate_test.cpp` check the deck of a branching net, the stage list, the settle band, the slowest mark of each case and driver and the errors without ngspice, and the retry limit with a stand-in for it. The tests `ReductionDeck.*` check the fixed-capacitor tree and pi model decks of the branching net for each edge, the edge of each net of a FAx1 driver, a receiver missing from the libraries, and with a stand-in for ngspice the sign of both edges' Ceff and a garbled or missing charge. The tests that ctest labels `validate-simulation` run ngspice at 20 ps.

| Test | Holds |
|---|---|
| `LumpedLoadGivesTheTableEntries` | INVx1_ASAP7_75t_R through 1 ohm into 2.88 fF, both edges' delay and slew against that point of the committed `lib/tt/INVx1_ASAP7_75t_R.lib` within 1 % or 0.5 ps |
| `FixedTreeAndPiModelAgreeWhereTheTreeIsAPiModel` | on `pi_invx1_1k_5f`, whose SPEF is a pi model, the pi run's delay and slew within 0.2 % of the fixed-capacitor tree's |
| `CeffOfALumpedNetIsItsCapacitancePlusThePins` | on `lumped_invx1_ohm`, ngspice's Ceff below the wire's 1.1 fF plus both NAND2xp5_ASAP7_75t_R pins of the edge, by at most 2 % |
| `ZeroOhmResistorStillFailsTheReferenceRun` | the listed miss below |

The deck joins the two nodes of a 0 ohm SPEF resistor into one, as the tree does, because ngspice 45 gives a 0 ohm resistor 1e-12 ohm, and on `lumped_invx1_no_resistance` the reference run's driver pin then failed its rise slew measure after both doublings. The test `ValidateSimulation.ZeroOhmResistorJoinsItsNodes` holds ngspice's Ceff of that net to its 2.5 fF and the pin's capacitance.

### Held-out gate

`tools/held-out-gate` holds the cell delay of a driver model and the current model's slew at each sink against ngspice on the held-out nets of `tests/cases/held_out/`. It reads the JSON files of `dcalc` and `validate` run on those cases at the held-out slews, the section `[held_out]` of `spec/accuracy.toml`, the committed `signoff/pending` and the written libraries. `make validate` runs `validate` with `--reduction` and `dcalc` with the current and ramp models on `tests/cases/held_out/held_out.stages` with `--held-out`, then the gate and the comparison with OpenSTA. `make fax1-validate` runs `validate` alone on FAx1's case in `tests/cases/held_out/fax1.stages` into `build/held_out/fax1.json`, which `tools/held-out-report` takes with `--fax1`, apart from `make validate` because its sparse decks can run for hours (`plan:validate:operating_point`). `make held-out-sample`, in `make check`, runs `validate`, `dcalc` with its default model and the gate with `--sample` on `tests/cases/held_out/sample.stages`. In each flavour the sample holds a moderately and a strongly shielded net of NAND2xp5 or BUFx4f, on which the current model passes and the ramp misses, and INVx1's two nets, whose moderate one has rise and fall Ceff that differ. The planted fault `tests/faults/ramp_default.patch` makes the ramp `dcalc`'s default, and signoff's faults check expects the gate to fail on an unlisted miss there.

Each `dcalc` stage is joined with the `validate` row of the same case (the SPEF's stem), net, driver, arc, edge and input slew that `validate` marks `slowest`, so the reference is ngspice's slowest side state whatever state `dcalc` took. The error is (model - ngspice) / ngspice. A slew misses when the model's delay lies further from ngspice's than `cell_delay_pct` of ngspice's delay or `cell_delay_ps`, whichever is larger, so a difference exactly at the limit passes. A stage is one case, net, driver cell, arc and edge over all slews of `slews_ps`, and it misses when any slew misses or when `dcalc` skipped any slew. Its worst slew is the one whose difference takes the largest share of its limit, the first slew on a tie. A stage whose Ceff lay below the first load index, so that `dcalc` read its delay by linear extrapolation (`extrapolated` of the model's result), is held like any other and counted in the gate's last lines.

Each sink slew of the current model, `slew_ps` of an entry of the stage's `current.sinks`, is joined with the slew of the same pin or output port among the `sinks` of the `validate` row that the stage is held to. A sink slew misses when it lies further from ngspice's than `sink_slew_pct` of ngspice's slew, so a difference exactly at the limit passes. A sink is one stage and one of its sinks over all slews, and it misses when any slew misses or when `dcalc` skipped a slew of its stage. The sink slews are always the current model's, whichever model `--model` holds to the delay limit. A sink that `dcalc` gives and `validate` does not measure, or the reverse, fails with the sink named, and so does a `dcalc` file without the current model, whose delay lines the gate still prints.

The stages and sinks that may miss are read from the committed pending list, never decided by the run. A missed stage or sink stands there under its own key, with the measured worst error in % and the run that gave it, with its commit, in parentheses.

```
stage:strong_aoi22xp5_r_tree/n1/AOI22xp5_ASAP7_75t_R/A1_to_Y/rise   +6.2 % at 26.67 ps (make validate at abc1234)
sink:strong_aoi22xp5_r_tree/n1/AOI22xp5_ASAP7_75t_R/A1_to_Y/rise/u2:A   +12.4 % at 6.67 ps (make validate at abc1234)
```

The key of a stage is the case, net, driver cell, arc with `_` for each space, and edge, and the key of a sink adds the sink as the SPEF names it. `tools/check-pending` refuses such a row without a figure in % or without a commit in parentheses, and it refuses a row whose key names the sink slew gate as a whole (`sink_slew`), since an accuracy gate never stands on the list. With `--rows RUN` the gate prints such a row for each missed stage and sink after its usual lines, sorted by key, with RUN as the run in parentheses and each stage's error split at its worst slew into the shares that `tools/held-out-report` gives, or with the note that the run did not split it where `validate` ran without `--reduction`.

| Finding | Result |
|---|---|
| a stage or sink passes at every slew | pass, and a failure if the pending list names it, since its row must go |
| a stage or sink misses and the pending list names it | listed miss |
| a stage or sink misses and no row names it | unlisted miss, a failure |
| a pending key that matches no stage or sink of the run | failure |

Every input-to-output arc of every cell in the libraries must have results on at least one moderately and one strongly shielded net with that cell as driver, both edges at every slew, and `validate` rows of every side state of the arc there. The side states are the arc's `when` groups, or the default group where it has none. The class of each case, or of a net of a two-net case, comes from the column Class of the table Cases in `tests/cases/held_out/README.md`, and a lumped net counts for neither class. A missing class fails with the cell, flavour and arc named. Each slew of `slews_ps` must also lie inside the slew index of every table of the libraries and no closer to an index point than `index_clearance` of its interval.

```
tools/held-out-gate --dcalc DCALC.json... --validate VALIDATE.json...
```

| Option | Content |
|---|---|
| `--dcalc` | `dcalc` JSON files, one or more |
| `--validate` | `validate` JSON files, one or more |
| `--liberty` | the written libraries, default `lib/tt/workingload_{R,L,SL}_tt.lib` |
| `--accuracy` | limits and slews, default `spec/accuracy.toml` |
| `--pending` | the pending list, default `signoff/pending` |
| `--cases` | the table of classes, default `tests/cases/held_out/README.md` |
| `--model` | the `dcalc` model whose cell delay is held to the limit, default the first model of the `dcalc` files, which is `dcalc`'s default where none was named, while the sink slews are always the current model's |
| `--sample` | a sample of the held-out set, whose coverage rule takes only the cells that drive a stage of the run and which looks for no pending key of a case outside the run |
| `--rows RUN` | print a pending row for each missed stage and sink, with RUN as the run, which must name its commit in 7 to 40 hex digits and hold no parenthesis |

The gate prints one line per stage and then one per sink, each with its key, worst error, worst slew, any skipped slews and its result, then the count of stages that pass and miss, the count of stages with a Ceff below the first load index with their slews and misses, and the count of sinks that pass and miss. It exits with status 1 on any failure. It fails with a message naming the file, row, stage or sink on a missing or garbled file or field, a `dcalc` stage without its `validate` row, a slowest `validate` row without its `dcalc` stage, a slew outside `slews_ps`, a stage without every slew or without its other edge, two rows of one stage marked `slowest`, a row marked `slowest` whose delay is below another state's, a case without a class, a `validate` row without a sink, a sink on one side only and a sink named twice. A net driven from a port has no stage and is passed over. The unit test `held_out_gate` covers the delay and sink slew limits on both sides, the worst slew and the slowest state in both orders, the pending rules for stages and sinks, the coverage rule and the failures with small files written by the test.

`tools/held-out-report` writes `reports/held_out_tt.md` from the JSON files of one `make validate` run. It loads the join, the limits, the classes and the split of each error from `tools/held-out-gate`, so its misses of the current model, of stages and of sinks, are the gate's. It gives the median and worst cell-delay error and the misses of the current model, of the ramp model and of the lumped delay at C1 + C2 by driver cell, shielding class and input slew. Each stage that misses and each stage row of the pending list follows with whether the list names it, C1, Rpi and C2, the ramp's Ceff and the tree Ceff at its worst slew, and the split of its error. A table then gives every stage at its worst slew with the same Ceff figures beside ngspice's own Ceff, and a section gives the sink slews held, the worst and the misses. The report closes with the ngspice cost and the tree integration's cost that the JSON files give, and with `--fax1` FAx1's delays with no model beside them.

| Share of an error | Definition, each over ngspice's reference delay |
|---|---|
| reduction | ngspice into the pi model minus ngspice into the fixed-capacitor tree, what the pi model would add |
| receiver | ngspice into the fixed-capacitor tree minus the reference |
| driver model | the current model's delay minus ngspice into the fixed-capacitor tree |

The error is the sum of the driver model and receiver shares. The fixed-capacitor runs are validate's `fixed_tree` and `pi` of each row, the tree and its pi model with each receiver as a fixed capacitor of its whole-swing pin capacitance, and `fixed_tree` also gives ngspice's own Ceff. Every row of the run carries both or none, and without them the split and ngspice's Ceff read "not in this run". A Ceff that lay below the first load index carries a mark. The report takes `--accuracy`, `--cases` and `--pending` as the gate does, and fails on a missing or garbled file or field, on a `dcalc` file without the ramp model, on a row with one of the two fixed-capacitor runs, on a run where some rows have them and others not, and on a sink that does not pair up. The FAx1 section names a case by its SPEF's stem, so it fails on a FAx1 row without its `verilog` and on one SPEF under two netlists.

```
tools/held-out-report --dcalc build/held_out/dcalc.json --validate build/held_out/validate.json \
    --fax1 build/held_out/fax1.json --run "DESCRIPTION OF THE RUN" > reports/held_out_tt.md
```

## Requirements

| Tool | Source |
|---|---|
| ngspice 45 with OSDI, ASAP7 kit in `$PDK_ROOT`, OpenROAD flow scripts in `$FLOW_HOME`, `signoff`, OpenSTA, Yosys | on the machine |
| cmake, g++, pkg-config, rsync, ccache, toml++, nlohmann-json, CLI11, fmt, xxHash, GoogleTest, zlib | Debian packages, installed by `tools/install-packages` |
| gnuplot | Debian package `gnuplot-nox`, the build without X11 |

`PDK_ROOT` defaults to `/opt/pdk` and `FLOW_HOME` to `/opt/orfs/flow`.

## Layout

| Path | Content |
|---|---|
| `src/liberty/` | Liberty reader, kit header and grid reader, writer and merge |
| `src/spice/` | deck rendering, ngspice runner, measure parsing, cache, worker pool and progress lines |
| `src/cell/` | what `char` and `ceff` share: `cells.toml` (`config`), function strings and side states (`logic`), the kit netlist (`netlist`), cell preparation (`prepare`), the arc deck (`arc_deck`) and the timing of one transient (`transient`) |
| `src/char/` | the characteriser, one job a file: truth table, settle probes (`probe`), grid points (`grid`), pin capacitance, receiver capacitance, grid refinement (`refinement`), the default group, the cell model, the summaries and the phases of a run (`characterise`) |
| `src/net/` | SPEF and structural Verilog readers, RC tree, moments, pi model and the `reduce` command's table and JSON |
| `src/ceff/` | the current source and its integration on the net's tree (`current`, `tree_current`), the ramp model, the current data decks, the table lookup with its extrapolation below the first load index, the `dcalc` command by job: stage set-up (`dcalc_stages`), the two passes (`dcalc_passes`), the driver model steps that the passes call (`dcalc_models`), pin slews (`dcalc_pin_slews`), the calculation in turn (`dcalc`) and its table (`dcalc_table`) and JSON (`dcalc_json`), the stage list reader (`stages`), and the `validate` command by job: circuits and receivers (`stage_circuit`), deck text (`stage_deck`, and `reduction_deck` for the fixed-capacitor tree and pi model), settle check, runs and retries (`validate`) and its table and JSON (`validation_report`) |
| `src/files.*` | writing a file under a temporary name and renaming it |
| `decks/` | SPICE deck templates |
| `synth/` | the Yosys script and driver that map the small design |
| `cells.toml` | kit files, flavours, corners, the kit Liberty group, solver, nodeset and smallest current-data load of each cell, and the refinement bound |
| `lib/tt/` | the committed per-cell and merged libraries |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `spec/` | the locked accuracy limits of the checks that signoff does not make |
| `tests/` | unit tests, test inputs written here (`cases/`) and deliberate test bugs (`faults/`) |
| `doc/` | the project's design review table |
| `tools/` | package installer, the stage timer of `make check`, the pending-list and configuration checks, the operating-point study, the driver model study and the report generators |
| `reports/` | short reports, each naming the run that made it |
