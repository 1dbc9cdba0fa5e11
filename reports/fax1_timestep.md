# FAx1 timestep failure at TT

This report is not generated. It gives the cause of the "Timestep too small" that stopped FAx1_ASAP7_75t_R in `make lib`, and which solver and nodeset let FAx1 run in each flavour.

The run: workingload built at commit 7cc3a88, ngspice 45 with KLU and the OSDI BSIM-CMG model, on the shared 8-core machine with 2 ngspice processes at a time. A throwaway driver linked against the tool's library made the decks with the tool's own code. For each flavour and each of the four combinations of solver and nodeset, it ran the probe decks of all 18 arcs of FAx1 through the tool's pool and then wrote each arc's grid deck and first-round interval-centre deck (`midpoints0`) from the settle model that those probes gave. The centre deck of B to CON with A low and CI high in R was run with `ngspice -b` outside the pool, in full and in copies that changed one thing each. The CPU times come from the rusage of each ngspice process. They vary by up to a half between repeats on this machine. The failing centre deck took 74.4 s and 93.8 s in two runs, and the grid deck of its arc 106.4 s and 163.0 s. A watchdog stopped any ngspice process of this study past 300 CPU s in the probe runs and past 900 CPU s in the rest. The first deck that stalled was stopped with kill after 1061 CPU s, before the watchdog ran. Altogether the study took about 12,300 CPU s.

Not run: a characterisation of FAx1 in any flavour, the refinement and stretch decks, the grid and centre decks of arcs other than those named below, and any check of delays against the released tables. The log of the failed `make lib` run was not read, because its run folder was not kept.

## The failing deck

The centre deck of B to CON with A=0 and CI=1 in R holds 36 transients, the centres of 6 slew intervals (7.5 to 240 ps) by 6 load intervals (1.08 to 34.56 fF). With the settings of `cells.toml` (KLU, nodeset), 6 of its 36 transients stop with "Timestep too small; time = 1.68555e-14, timestep = 1.25e-24: trouble with node vin#branch". These are the six slews at the 1.08 fF centre. The other 30 run to their end. The grid deck of the same arc runs all 50 of its transients. A timestep failure is an error of the whole deck, so the tool fails the cell at once and the stretch retries never run. The row of the pending list that names this failure says it happened in every transient of the deck. In this reproduction it happened in 6 of the 36.

The collapse comes 0.017 ps into the transient. The first input edge starts at 20 ps, so the cell is at rest and no ramp has begun. vin#branch is the current of the source that drives B. Every transient of the deck, and every one of its grid deck, reached its operating point only by the transient fallback after gmin and source stepping failed.

| Solver | Nodeset | Max step | Fallback span | Collapsed | Fallbacks | CPU s |
|---|---|---|---|---|---|---|
| klu | yes | 1 ps | 2 ns | 6 of 36 | 36 | 93.8 |
| klu | no | 1 ps | 2 ns | 6 of 36 | 36 | 86.4 |
| sparse | yes | 1 ps | 2 ns | 0 | 36 | 96.9 |
| sparse | no | 1 ps | 2 ns | 0 | 0 | 91.2 |
| klu | yes | 0.5 ps | 2 ns | 0 | 36 | 128.3 |
| klu | yes | 2 ps | 2 ns | 0 | 36 | 56.4 |
| klu | yes | 1 ps | 10 ns | 6 of 36 | 36 | 72.6 |

With a 10 ns fallback the six transients at the 1.08 fF centre ran, and the six at the 34.56 fF centre collapsed instead, at 0.256 ps on node `xcell.n_m6_d`.

Copies with two or three of the failing transients and one passing one gave the following. A stop time 0.25 ps later, `itl4=100`, ten-step gmin and source stepping (`optran 1 10 10`) and a direct Newton iteration before gmin stepping (`optran 0 1 1`) each left every failing transient collapsed. `abstol=1e-11` found the operating point by dynamic gmin stepping and ran them all. It widens the simulator's current tolerance tenfold, so it is given here as a clue to the mechanism and not as a remedy.

## Operating point at A=0, B=0, CI=1

Under KLU, gmin and source stepping fail at this input state with or without the nodeset, and the operating point of the fallback is the same to 1 µV in both cases. The sparse solver without a nodeset reaches the DC operating point by dynamic gmin stepping. The sparse solver with the nodeset fails to reach it, like KLU.

| Quantity | KLU, 2 ns fallback | Sparse, no nodeset, DC |
|---|---|---|
| v(xcell.n_7_7) | 0.5620 V | 0.6532 V |
| current of the B source | 0.78 nA | 4.6 pA |
| current of the VDD source | 3.56 nA | 0.22 nA |

Node n_7_7 joins the sources of M0 (gate A) and M4 (gate B), both off to VSS, with the drain of M3 (gate CI), which passes CON's high level. Only subthreshold currents charge it, and a longer fallback brings it no nearer than 0.5995 V after 10 ns, 0.6427 V after 100 ns and 0.6486 V after 1 µs. The fallback therefore hands the transient a start that is not at rest.

The nodeset is right. For each of the 18 arcs of FAx1 the deck's `.nodeset` of CON and SN matches the kit Liberty's functions at the arc's first input state, with CON = (!A * !B) + (!A * !CI) + (!B * !CI), the inverted majority, and SN the inverted sum. For this arc that is CON at 0.7 V and SN at 0 V. Neither nodeset line touches n_7_7, and a nodeset on n_7_7 at 0.6532 V did not let KLU find the DC operating point either.

Four of FAx1's 18 arcs start at A=0, B=0, CI=1: A to CON, B to CON, A to SN and B to SN. They are the only arcs of R whose operating point falls back under KLU, and they account for every fallback that the earlier runs of R counted, 4 × 53 + 1 = 213 over probes and grid and 4 × 89 + 1 = 357 once the centre decks were added, the one being the truth table's vector at A=0, B=0, CI=1. The two counts differ by the transients run, and the nodeset changes neither.

## Load sweep from the same start

The failing transient at 7.5 ps was run at 41 loads from 0.5 to 50 fF, spaced evenly in the logarithm. The sweep keeps that transient's timing, so the measures of the larger loads fail for want of settle time. Those transients still run to their stop time and count as not collapsed.

| Solver | Nodeset | Max step | Fallback span | Collapsed of 41 | Fallbacks | CPU s |
|---|---|---|---|---|---|---|
| klu | yes | 1 ps | 2 ns | 4, at 0.79, 3.15, 3.97 and 22.3 fF | 41 | 52.8 |
| klu | no | 1 ps | 2 ns | the same 4 | 41 | 41.6 |
| klu | yes | 0.5 ps | 2 ns | 5, at 0.79, 1.26, 1.58, 6.29 and 22.3 fF | 41 | 59.4 |
| klu | yes | 2 ps | 2 ns | 0 | 41 | 34.6 |
| klu | yes | 1 ps | 100 ns | 1, at 44.6 fF | 41 | 862.0 |
| sparse | no | 1 ps | DC found | 0 | 0 | 61.3 |
| sparse | yes | 1 ps | 2 ns | stopped at 900 CPU s after 9 transients | 9 | 904.1 |

The collapses of the sweep lie between 0.013 and 0.275 ps on `xcell.n_m6_d`, the node between M6 (gate A) and M7 (gate CI) in the SN pull-down stack, and at 0.5 ps on `xcell.n_m7_d`, M7's terminal on SN. Both nodes sit within a few µV of ground at this input state. Which loads collapse changes with the first step and with the start, and does not grow or shrink steadily with the maximum step. A maximum step of 2 ps ran all 77 transients tried from this start, but the collapses at 0.5 ps show that the step only moves them, so no maximum step is shown to be a fix.

## The four arcs in R

Each arc's grid and centre decks were run under KLU with and without the nodeset, each from the probes of its own combination.

| Arc | Nodeset | Grid collapsed | Grid fallbacks | Grid CPU s | Centres collapsed | Centre fallbacks | Centre CPU s |
|---|---|---|---|---|---|---|---|
| A to CON, B=0, CI=1 | yes | 0 of 50 | 50 | 166.0 | 6 of 36 | 36 | 107.1 |
| A to CON, B=0, CI=1 | no | 0 of 50 | 50 | 128.7 | 6 of 36 | 36 | 97.0 |
| B to CON, A=0, CI=1 | yes | 0 of 50 | 50 | 163.0 | 6 of 36 | 36 | 93.8 |
| B to CON, A=0, CI=1 | no | 0 of 50 | 50 | 133.5 | 6 of 36 | 36 | 91.1 |
| A to SN, B=0, CI=1 | yes | 0 of 50 | 50 | 139.7 | 6 of 36 | 36 | 91.3 |
| A to SN, B=0, CI=1 | no | 0 of 50 | 50 | 157.2 | 6 of 36 | 36 | 103.6 |
| B to SN, A=0, CI=1 | yes | 0 of 50 | 50 | 145.5 | 6 of 36 | 36 | 99.4 |
| B to SN, A=0, CI=1 | no | 0 of 50 | 50 | 164.7 | 6 of 36 | 36 | 114.7 |

In all eight centre decks the collapsed transients are the six at 1.08 fF, at 0.017 ps on the current of the switching input's source. Had B to CON not failed first, each of the other three arcs would have stopped the cell in the same way.

## Probes of all arcs

Each row holds the 3 probe transients of each of the 18 arcs, 54 transients. A stopped deck was stopped by the watchdog, and its fallbacks count up to the stop. The KLU probe decks took at most 51 CPU s each.

| Flavour | Solver | Nodeset | Fallbacks | Decks that failed | CPU s |
|---|---|---|---|---|---|
| R | klu | yes | 12 | none | 161.2 |
| R | klu | no | 12 | none | 144.1 |
| R | sparse | yes | 25 | 3 stopped at 300 CPU s | 1190.4 |
| R | sparse | no | 13 | 1 stopped at 1061 CPU s, in the fallback of its first probe | 1765.4 |
| L | klu | yes | 0 | none | 164.3 |
| L | klu | no | 0 | 4 collapsed at 0.63 to 1.44 ps on `xcell.n_m6_d` | 139.2 |
| L | sparse | yes | 0 | none | 267.5 |
| L | sparse | no | 0 | 4 stopped at 300 CPU s | 1426.6 |
| SL | klu | yes | 0 | none | 219.7 |
| SL | klu | no | 0 | none | 343.7 |
| SL | sparse | yes | 0 | none | 331.9 |
| SL | sparse | no | 0 | none | 345.8 |

The four arcs of L that fail without a nodeset are those that start at A=0, B=1, CI=0: A to CON, CI to CON, A to SN and CI to SN. Their operating point converges by gmin stepping with or without the nodeset, and the two operating points differ by at most 0.3 µV. Swept over the same 41 loads from the centre transient of A to CON at 7.5 ps, KLU without the nodeset collapsed in 40 of 41 transients in 308.0 CPU s, KLU with it in none in 13.6 CPU s, and the sparse solver with it in none in 36.6 CPU s.

## The same arc in L and SL

The centre deck of B to CON with A=0 and CI=1 ran all 36 transients in L and SL under each combination, and none needed the fallback.

| Flavour | klu, nodeset | klu, no nodeset | sparse, nodeset | sparse, no nodeset |
|---|---|---|---|---|
| L | 65.9 CPU s | 60.6 CPU s | 87.5 CPU s | 81.7 CPU s |
| SL | 39.2 CPU s | 42.8 CPU s | 73.2 CPU s | 77.5 CPU s |

## Cause

In R, neither solver reaches the DC operating point of FAx1 at A=0, B=0, CI=1 once the nodeset is given, and KLU fails there without it as well, so each transient of the four arcs that start in this state begins from the 2 ns transient fallback, which leaves node n_7_7 at 0.562 V of its 0.653 V with the input source drawing 0.78 nA instead of 4.6 pA. From that start KLU's Newton iteration fails to converge within the first 0.3 ps at some loads, all six slews of the 1.08 fF centre among them, and each failure cuts the step by eight until it falls below the minimum, 20 ps before the first input edge.

The nodeset levels are right, and the nodeset neither causes the failure in R nor cures it. The collapse does not follow the ramp, the stop time or the deck's timing. It follows the start and the numerics of the KLU run. The same kind of collapse, on the SN stack node n_m6_d where the sweep in R collapsed as well, stops L's arcs that start at A=0, B=1, CI=0 when KLU runs without a nodeset, there from a start at the DC operating point.

## Choice per flavour

| Flavour | Choice | Reason |
|---|---|---|
| R | none of the four runs all of FAx1 | KLU collapses in the centre decks of the four arcs that start at A=0, B=0, CI=1, with or without the nodeset. The sparse solver without a nodeset runs those decks without a fallback (grid 119.3 CPU s and centres 91.2 CPU s for B to CON), but it falls back in the probes of the arcs that start at A=0, B=1, and the probe deck of A to SN with B and CI high was stopped after 1061 CPU s in the fallback of its first probe. With the nodeset the sparse solver falls back in 25 probes and three probe decks ran past 300 CPU s. |
| L | KLU with nodeset | Without the nodeset KLU collapses in the four arcs that start at A=0, B=1, CI=0. The sparse solver runs with the nodeset at 1.6 times the probes' CPU time, and without it four probe decks ran past 300 CPU s. |
| SL | KLU with nodeset | All four combinations run. KLU with the nodeset took the least CPU time in the probes, 219.7 s against 331.9 s or more. |

For R, `cells.toml` can keep KLU with the nodeset, since the nodeset changes neither its fallbacks nor its collapses. Letting R run needs a change to the tool rather than to its choice. One change measured here to run the failing decks is to run a deck whose transient collapsed before its first edge again under the sparse solver without a nodeset. That retry is not built. It would need a bound on the CPU time of a sparse deck, which the tool does not have.
