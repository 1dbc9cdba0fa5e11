# workingload

workingload characterises ASAP7 combinational cells at transistor level with ngspice and writes NLDM Liberty that OpenSTA and Yosys read. Every table entry and pin capacitance comes from the project's own ngspice runs of the kit's cell netlists. The kit's Liberty gives only the header (units, thresholds, derate, conditions), the function strings and the index grids.

## Commands

On a fresh Debian machine with the tools listed below, two commands cover the work.

| Command | Effect |
|---|---|
| `make` | installs missing packages, builds the tool and characterises the default cells into `build/lib/tt/` |
| `make check` | unit tests, the sample cells characterised afresh, the small design mapped with each committed library, `signoff run signoff/workingload.toml` and the pending list |

Either command works as the first one in a fresh clone, because every target that builds the tool installs the missing packages first. `make check` prints the wall time and the number of transients of each stage. CI runs `.ci/run`, which installs the packages and calls `make check`.

Other targets are `make lib` (the library into `build/lib/tt/`), `make release-lib` (copies it to `lib/tt/` for a commit), `make map` (maps the small design, see "Mapping") and `make lock` (refreshes the locked limits on a developer's machine, never run by CI).

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine. `make check` runs `signoff run signoff/workingload.toml` on the committed library in `lib/tt/`, and CI fails when it fails. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every part of the plan that is not built yet. No release is cut while that list holds a row.

## Characterisation

`workingload char --cell INVx1_ASAP7_75t_R --cell BUFx4f_ASAP7_75t_R --cell AOI22xp5_ASAP7_75t_R --corner tt -j 8` characterises several cells in one process, with one worker pool for the decks of all of them. `make lib` runs one such process per flavour, and `make sample` one over the sample cells.

1. The kit Liberty of the cell's flavour and corner gives the header, the pins and function strings and the cell's index grids.
2. The cell's `.subckt` and its `PM_` parasitic subcircuits are taken from the kit SPICE netlist. Devices are renamed from M to N and `W` is dropped, because the OSDI BSIM-CMG model takes `nfin` and rejects `W`.
3. An ngspice truth table of the netlist is compared with each output's function. A mismatch, or an output at neither rail, stops the cell.
4. For every input, output and side state, one deck from `decks/arc.sp` sweeps the whole grid in one ngspice process. Each transient carries a rising and a falling input ramp whose 10 to 90 % time is the index slew, and `.measure` gives delay and slew at the library's thresholds. The deck uses the cell's solver and nodeset (see "Operating point").
5. Pin capacitance is the charge that the input source delivers over the swing, divided by the swing, at 20 ps and the smallest load. The larger value over the side states is written.
6. Each side state gets a timing group with `when` and `sdf_cond`. The default group takes, entry by entry, the side state with the largest delay and writes that state's delay and slew.

`make` merges the per-cell files into `workingload_R_tt.lib`. Both the per-cell files and the merged library are committed in `lib/tt/`, each with its generator command on the first comment line.

### Operating point

Each cell in `cells.toml` names the direct linear solver of its decks (`klu` or `sparse`) and whether a `.nodeset` starts each output at the level that its function gives for the deck's first input state. The input starts low, so a negative unate arc starts its output at the supply and a positive unate arc at ground. Neither choice changes a delay, but either can save or cost run time, and neither helps every cell. `tools/operating-point-study` characterises cells three times with each of the four combinations, takes the least CPU time of each and writes `reports/operating_point_tt.md`. A cell takes the fastest combination where it saves more than 10 % of the CPU time of KLU without a nodeset, and keeps that plain setting otherwise. The study fails when `cells.toml` holds another choice than the one measured. A cell without a measured choice cannot be characterised.

When gmin and source stepping fail, ngspice finds the operating point by its transient fallback, bounded by `optran`. The summary line and JSON of each cell count the points that needed it.

### Runs

| Item | Rule |
|---|---|
| workers | `-j`, default the number of cores, one ngspice process with one thread each |
| run folders | `build/run/<corner>/<cell>/w<N>`, locked by each process, so that two jobs never share one |
| output | `<cell>.lib` and `<cell>.json` in `--out-dir`, default `build/lib/<corner>`, while `--out` names the file of a single cell |
| failed cell | the other cells are written, and the process lists each failed cell with its message and exits 1 |
| cache | `build/cache/`, keyed by xxHash 128 of the deck, its included files and the ngspice version |
| failed measure | the half period is doubled and the point run again, at most twice, then the cell fails |
| failed operating point | the cell fails at once |
| ngspice limits | `itl1`, `itl2`, `itl4`, `gminsteps` and `srcsteps` by count, `optran` bounded to 2 ns of simulated time |

## Mapping

`tests/cases/design/adder_parity_majority.v` is a small combinational design in one top module, `adder_parity_majority`. It holds a 4-bit ripple adder with carry in and carry out, the parity of a byte and the majority of three inputs.

`synth/map LIBERTY NETLIST` maps the design with one library. Its Yosys script `synth/map.tcl` reads the library with `read_liberty -lib`, flattens and synthesises the design, maps it with `abc -liberty` and writes the netlist with `write_verilog -noattr -noexpr`. The Yosys log goes beside the netlist. `make map` maps the design with the committed library of each flavour in `FLAVOURS`, `lib/tt/workingload_<flavour>_tt.lib`, into `build/map/adder_parity_majority_<flavour>_tt.v`. It maps every library even after one has failed, and fails if any has. `make check` runs it after the sample. The mapped netlists are never committed, so each written library is mapped afresh.

A mapping passes when Yosys reaches the end of its script and every cell of the netlist is a cell of the library. Each failure names the library.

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

## Requirements

| Tool | Source |
|---|---|
| ngspice 45 with OSDI, ASAP7 kit in `$PDK_ROOT`, OpenROAD flow scripts in `$FLOW_HOME`, `signoff`, OpenSTA, Yosys | on the machine |
| cmake, g++, pkg-config, rsync, toml++, nlohmann-json, CLI11, fmt, xxHash, GoogleTest, zlib | Debian packages, installed by `tools/install-packages` |
| gnuplot | Debian package `gnuplot-nox`, the build without X11 |

`PDK_ROOT` defaults to `/opt/pdk` and `FLOW_HOME` to `/opt/orfs/flow`.

## Layout

| Path | Content |
|---|---|
| `src/liberty/` | Liberty reader, kit header and grid reader, writer and merge |
| `src/spice/` | deck rendering, ngspice runner, measure parsing, cache, worker pool |
| `src/char/` | netlist preparation, truth table, side states, arcs, pin capacitance |
| `decks/` | SPICE deck templates |
| `synth/` | the Yosys script and driver that map the small design |
| `cells.toml` | kit files, flavours, corners, and the kit Liberty group, solver and nodeset of each cell |
| `lib/tt/` | the committed per-cell and merged libraries |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `spec/` | the locked accuracy limits of the checks that signoff does not make |
| `tests/` | unit tests, test inputs written here (`cases/`) and deliberate test bugs (`faults/`) |
| `doc/` | the project's design review table |
| `tools/` | package installer, the stage timer of `make check`, the pending-list and configuration checks, the operating-point study and the report generator |
| `reports/` | short reports, each naming the run that made it |
