Design review table
===================

This table answers each finding of the plan's design review, each case of the second review of the plan, each finding of the first review of the built project, each case of the review of the plan changes after the first landing, each case of the review of XNOR2xp5 without a default group and each case of the review of the whole-tree load. A row names the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row says so and the part stands in ``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The ramp driver model in the Ceff iteration misses ngspice by 11 to 19 % on moderately shielded nets.
     - serious
     - The driver waveform model is a chosen part, selected on development nets kept apart from the held-out list. The current model, a current source by time and pin level from the project's own lumped-load transients with Ceff from the charge of the pi model, is the default, and the ramp stays beside it.
     - The driver model study, ``tools/ceff-study`` with ``workingload validate`` as reference on the development nets of ``tests/cases/nets``, gives each model's error per driver and tau/t50 class in ``reports/ceff_driver_models.md``, which names its run. ``make validate`` holds the current model against ngspice on the held-out nets of ``tests/cases/held_out`` at the held-out slews, and ``reports/held_out_tt.md`` gives its figures from the run that it names.
   * - DR2
     - The square-root rule gives about half of ngspice's sink slew, and two-stage paths come out 11 to 19 % short.
     - serious
     - Driver-pin and sink slews come from the driver model driving the full tree.
     - ``tools/held-out-gate`` holds the current model's slew at every sink of the held-out stages to ngspice's within ``sink_slew_pct`` of ``spec/accuracy.toml``, with the test ``held_out_gate``, and ``make validate`` at bff6aa5 held it with the sinks that it misses listed in the pending list. Whole timed paths are not validated yet, and OpenSTA timing with the libraries already fails ``path_delay_pct`` on unwired fan-out chains (``plan:validate:paths``).
   * - DR3
     - OpenSTA prints the near capacitance as ``C2`` and the far one as ``C1``, so a comparison by label fails every resistive net.
     - serious
     - Comparison by position, one pi model per driver pin and edge.
     - ``tools/dcalc-compare`` in ``make dcalc``, which maps OpenSTA's ``C2``, ``Rpi`` and ``C1`` to near, resistance and far on every net of ``tests/cases/nets`` and both edges, and the test ``dcalc_compare`` on a captured report. The faults ``swap_c1_c2`` and ``rpi_ohms`` fail it on ``strong_bufx4f_kohm``. The plan's net with three XNOR2xp5 B pins is ``moderate_invx1_xnor2xp5_rise_fall``, which that comparison passes on both edges, and the unit test ``PiModel.ThreeXnor2xp5BPinsOfTheRLibrary`` holds its pi model of each edge to a hand calculation. Its far capacitance differs between edges by far less than the plan's 8 %, for the reason that the description of the RC nets gives (section "Cases"). Ceff and stage delay are compared by ``tools/opensta-compare`` in ``make opensta``, with its test ``opensta_compare``, and on the new net they differ beyond its limits in every flavour, which the pending list holds.
   * - DR4
     - A default group that takes the largest delay and the largest slew pairs one side state's delay with another's slew.
     - serious
     - For each entry the slowest side state by delay gives both delay and slew, edge by edge.
     - Unit test ``SlowestState.DelayAndSlewComeFromOneState`` with the slower state holding the smaller slew, in both orders. signoff's arcs check on the default groups of the released cells. Where the slowest state changes inside a grid interval, a non-unate default slew table jumps, and grid refinement found XNOR2xp5 and FAx1 missing 5 % or 2 ps at such centres in every flavour. Both stand out of the libraries with their errors in ``signoff/pending``.
   * - DR5
     - FAx1 SN depends on the CON load, and the kit's CON to SN arcs draw OpenSTA warning 1212.
     - serious
     - Every deck loads every output with the same load (``arc_deck``). No CON to SN arc is written. FAx1 is characterised in every flavour and judged from its per-cell files, and no merged library holds it while its SN table holds for equal loads only (``plan:cell:FAx1``).
     - signoff's arcs check on FAx1 SN in R, L and SL. The unequal-load figure by ``validate`` is not built yet (``plan:validate:fax1_figure``).
   * - DR6
     - The rebuilt check fails when the merged library is compared with a library that holds only the sample.
     - serious
     - Per-cell files are committed, and ``[[rebuilt]]`` lists only the sample's per-cell files.
     - ``signoff run signoff/workingload.toml`` in ``make check``, which rebuilds AOI22xp5_R, INVx1_L and BUFx4f_SL.
   * - DR7
     - A cell left out of the library may still be used by the committed mapped netlist, and without INVx1 or NAND2xp5 ABC cannot map.
     - serious
     - The design is mapped afresh with each written library, and the mapped netlist stays in ``build/``. A library without INVx1 or NAND2xp5 fails with the missing cell's name.
     - Test ``yosys_mapping``, which maps copies of the R library with INVx1, NAND2xp5 or AOI22xp5 dropped. ``make map`` in ``make check`` on each flavour's committed library.
   * - DR8
     - Grid refinement by bisection turns a held-out slew into a grid point.
     - serious
     - Held-out slews lie one third into each interval, locked in ``spec/accuracy.toml``. Refinement adds only interval midpoints.
     - Refinement is built, with the unit tests ``Refinement.AxisPartsFollowTheCurvatureOfEachAxis`` and ``Refinement.AxesToRefineJustUnderAndOverAQuarter``. ``dcalc --held-out`` and ``validate --held-out`` refuse a slew within ``index_clearance`` of its interval from a written slew index point of the driver arc, with the unit tests ``IndexClearance.*``, just inside and just past the clearance at both ends of an interval, and ``ValidateTest.HeldOutSlewAtAnIndexPointIsRefusedBeforeAnyDeck``.
   * - DR9
     - At ngspice's default of 27 C the operating point of BUFx4f_R with a resistive load failed.
     - minor
     - Every deck sets ``.temp`` to the corner. A failed operating point fails the cell at once and is not retried.
     - Unit tests ``ArcDeck.SetsTemperatureLimitsAndOneModelInclude`` and ``SpiceMeasure.FailedOperatingPointFailsItsOwnPoint``.
   * - DR10
     - Icarus rejected ``COND ~B`` in SDF.
     - minor
     - The SDF carries no ``COND``.
     - Not built yet (``plan:view:sdf``).
   * - DR11
     - FAx1_R with CON open ran ngspice's transient operating point for over ten minutes.
     - serious
     - Every output is loaded in every deck. Each deck sets ``itl1``, ``itl2`` and ``itl4`` and an ``optran`` line that bounds the fallback to 2 ns of simulated time.
     - Unit test ``ArcDeck.SetsTemperatureLimitsAndOneModelInclude``. Every FAx1 deck loads CON and SN, and no deck leaves CON open.
   * - DR12
     - MAJx2 and FAx1 take most of the CPU time, so a CI sample with them would not fit.
     - serious
     - The CI sample holds AOI22xp5_R, INVx1_L and BUFx4f_SL, and each stage of ``make check`` prints its wall time and transient count. Each transient's window comes from probes of its arc, and a point whose outputs had not settled runs again.
     - The CI log of ``make check``, whose stage times at 72e3114 the README gives, and ``reports/char_tt.md`` with the CPU time of every cell and flavour.
   * - DR13
     - The shielding trend tested by input slew differs by 0.006 %, below the iteration's tolerance.
     - minor
     - The trend is tested over the driver's output edge, ordered by the measured driver-pin slew. That order is BUFx4f SL, L, R and then XNOR2xp5, where the plan lists SL, R, L.
     - ``tools/shielding-trend`` in ``make dcalc``, on the net of ``worked_example`` with BUFx4f in SL, L and R and XNOR2xp5 in R, each step of Ceff/Ctotal at least 1 % of the lower value, and the lumped delay above the Ceff delay on every development net that is not lumped. Its test ``shielding_trend`` holds values in both orders and just either side of the margin.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - FAx1 SN tables hold for equal loads. With 2.88 fF on SN and 11.52 fF on CON, OpenSTA reads about 77 ps where the cell takes about 153 ps, and no check sees it, because signoff loads both outputs equally.
     - serious
     - FAx1 stays out of every written library and stands in ``signoff/pending`` under ``plan:cell:FAx1`` with its measured error. OpenSTA 3.1.0 carries neither Liberty form of the CON dependence. CON to SN arcs draw Warning 1212, and a third axis ``related_out_total_output_net_capacitance`` is looked up at 0 fF for delay and at an unset value for slew. The held-out check gets unequal CON and SN loads.
     - An ngspice run of FAx1_ASAP7_75t_R at TT with A rising in 20 ps, B high, CI low and 2.88 fF on SN gave an SN delay of 76.8 ps with 2.88 fF on CON and 152.7 ps with 11.52 fF. The pending row ``plan:cell:FAx1`` carries these figures. FAx1 is not built yet (``plan:cell:FAx1``, ``plan:validate:fax1_unequal``, ``plan:validate:fax1_figure``).
   * - SR2
     - A driver rule of "the ``*CONN`` pin with direction ``O``" finds no driver on a net from an input port and two on a net to an output port.
     - serious
     - The driver is the ``*I`` pin with direction ``O``, or failing that the ``*P`` port with direction ``I``. Output ports are sinks.
     - Not built yet (``plan:net:spef``).
   * - SR3
     - Two ``workingload char`` processes in one build tree shared ``build/run/w<N>``, so one could read the other's results and cache them under its own hash.
     - serious
     - Run folders are ``build/run/<corner>/<cell>/w<N>``, the cell name carries the flavour, and each worker holds a lock on its folder. A second process on the same folder stops before any deck runs.
     - Unit test ``SpiceTest.PoolRefusesLockedFolder``. Two ``workingload char`` runs of AOI22xp5_ASAP7_75t_R started together in one build folder: the second stopped with "run folder ... is in use by another process", while AOI22xp5_ASAP7_75t_L ran beside the first to the end.
   * - SR4
     - The plan allowed a class of arcs a bound of up to twice the limit, so an arc 9 % off could pass a 5 % gate.
     - serious
     - The project applies no wider bound. The locked ``spec/accuracy.toml`` no longer holds a ``[wider]`` table, and its copy here follows the lock. A cell or arc that misses the stated limit is left out of the library and listed with its error.
     - Test ``no_wider_bound``, which fails when the signoff configuration sets ``wider``, and signoff's lock check.

Findings of the first review of the built project
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The direct operating point of BUFx4f_ASAP7_75t_R fails under KLU at every grid point, and the bounded transient fallback takes most of the run while six of eight cores sit idle.
     - performance
     - Each cell names its solver and nodeset in ``cells.toml``, chosen by measured CPU time with ``tools/operating-point-study``. A nodeset starts each output at the level that the truth table gives for the deck's first input state. One ``workingload char`` process takes several cells and runs all their decks on one pool. The summary line and JSON of each cell count the transients that fell back.
     - Unit tests ``ArcDeck.NodesetSitsAtTheFirstLevelOfEachOutput``, ``ArcDeck.SolverFollowsTheCell``, ``SpiceTest.PoolRunsEachDeckInItsOwnRoot`` and ``CharacteriseRun.FailedCellIsNamedAndTheOtherIsWritten``. The operating-point study report and the characterisation report on the first cells, which give BUFx4f's CPU time, the fallbacks and the wall time of one pool.
   * - RV2
     - In a fresh clone, ``make check`` before ``make`` stopped in CMake because toml++ was not installed yet.
     - minor
     - Every make target that builds the tool installs the packages first, and apt installs them without recommended packages.
     - ``make check`` as the first command in a fresh clone on a machine without the packages, and ``.ci/run`` on a clean clone.

Cases of the review of the plan changes after the first landing
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - Leaving FAx1 out gave no way back, since the row can never close while OpenSTA 3.1.0 is the only reader, and the plan still said that every library holds eight cells.
     - serious
     - The row uses the project's own key ``plan:cell:FAx1`` with its measured error and holds every release. The whole cell stays out, because a written FAx1 without SN arcs would leave SN paths untimed in OpenSTA with no message.
     - ``tools/check-pending``, which prints the row on every run of ``make check``, and its test ``check_pending``. FAx1 is not in ``Makefile``'s cell lists or in the ``[library]`` cells of ``signoff/workingload.toml``.
   * - RC2
     - If one run both measures an arc and drops it from the SDF, a broken driver model empties the written set and the held-out gate passes.
     - serious
     - Left-out arcs are read from committed pending rows. ``validate`` fails on a miss of an unlisted arc and on a listed arc that passes.
     - ``tools/held-out-gate`` reads the missed stages and sink slews from ``stage:`` and ``sink:`` rows of ``signoff/pending`` and fails on an unlisted miss, on a listed stage or sink that passes and on a listed key without a stage or sink, with the test ``held_out_gate``. ``make held-out-sample`` runs it in ``make check``, and the planted fault ``tests/faults/ramp_default.patch`` makes the ramp the default model, which the gate catches on that sample.
   * - RC3
     - The arcs that the small design writes had no held-out point, because the held-out drivers were BUFx4f and INVx1 only.
     - serious
     - Every default arc that can reach an SDF, in every flavour, gets held-out results on a moderately and a strongly shielded net.
     - The coverage nets of ``tests/cases/held_out``, made by ``tools/held-out-nets`` with a fixed seed, were committed on their own before any model ran on them. The gate's coverage rule, with the test ``held_out_gate``, fails when an arc of a written cell has no moderate or no strong result over all its side states, and the held-out run named in ``signoff/pending`` passed it for every arc of the three libraries.

Cases of the review of XNOR2xp5 without a default group
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD1
     - XNOR2xp5_R from B at 120 ps into one INVx1_R pin has two states within 0.01 ps in delay whose slews differ threefold, and passing on the slowest state's slew gave a two-stage path 13.7 % short of OpenSTA.
     - serious
     - ``dcalc`` passes on, at each driver pin, edge and input slew, the largest slew over every arc and side state that reaches it (``pin_slews``), each state's slew read at its own arc's Ceff. It passes on no arrival yet.
     - Unit test ``Dcalc.PinSlewIsTheLargestOverTiedStates`` in both orders, and test ``rd1_opensta``, which runs this case through ``dcalc`` and OpenSTA's ``report_dcalc`` on the same Liberty and SPEF.
   * - RD2
     - The sinks of two strongly shielded held-out nets see edges beyond the last slew index.
     - serious
     - A ``receiver_capacitance`` table with its own slew index from 5 to 1280 ps, and a sink slew outside it is an error that names the sink.
     - Unit tests ``ReceiverLoad`` in ``liberty_test.cpp`` and the ``dcalc`` tests of a sink slew just inside and just past the last index point. The held-out run of ``make validate`` named in the held-out report covers ``strong_xnor2xp5_r_comb`` and ``strong_xnor2xp5_sl_line``.
   * - RD3
     - With a when-only XNOR2xp5, ``dcalc`` stopped with "no default timing group", and coverage over default arcs left out most of the mapped design.
     - minor
     - ``dcalc`` reads every input-to-output arc with its side states, from its ``when`` groups where it has no default group, and takes the slowest state at the stage's input slew and C1 + C2.
     - Unit tests ``CellLibraries.InputArcsHoldTheSideStates``, ``Dcalc.WhenOnlyArcTakesTheSlowestState`` and ``Dcalc.ArcWithoutAnyGroupFails``, and the coverage rule of ``tools/held-out-gate`` in ``make validate``, which counts a side state only where ``validate`` ran it.
   * - RD4
     - The FAx1 case of the CI sample has no model in any library.
     - minor
     - It runs as the measurement behind ``plan:cell:FAx1`` in ``make fax1-validate``, apart from ``make validate``, because one of its sparse transients ran for over 16 minutes and ``make validate`` must end.
     - ``make fax1-validate`` runs ``validate`` alone on ``tests/cases/held_out/fax1.stages`` with the sparse solver, outside the CI sample, and ``tools/held-out-report`` gives its delays with ``--fax1``. It has not yet run to its end (``plan:validate:fax1_unequal``).
   * - RD5
     - AOI22xp5_L from B2 falling has two states of the same sense within 0.002 ps in delay at 320 ps and 0.49 fF whose slews differ by 10 %, so its default slew jumps inside an interval.
     - minor
     - ``default_group_rule`` writes a default group only where the states agree in sense and the slews of the states that trade places agree within half the refinement bound at every change of the slowest state, found along each row and column between entries as well as at them.
     - The unit tests ``DefaultGroupRule.*``, with the change between entries, just inside and just past the limit, in both orders of the states and in the last interval of both axes. The ``make lib`` run named in ``reports/char_tt.md``, whose section "Arcs without a default group" lists the arcs and reasons.

Cases of the review of the whole-tree load
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RT1
     - A bound of C1 to C1 + C2 on the tree's Ceff would put the pi model's error back as a clamp, or stop every fast stage on a distributed line as a check, since the tree Ceff of such a stage lies below C1.
     - serious
     - ``tree_ceff`` holds the tree Ceff between the capacitance of the driver node and the tree's whole capacitance and fails outside it. The bound of C1 to C1 + C2 stays in the ramp model on the pi model alone.
     - Unit test ``TreeCeff.LiesBelowC1OfThePiModelOnADistributedLine``, and the held-out run of ``make validate`` at bff6aa5 on ``strong_aoi22xp5_l_line``, where AOI22xp5_ASAP7_75t_L from A1 rising at 6.67 ps has a tree Ceff of 1.348 fF below its C1 of 1.787 fF and every stage of the net passes (``reports/held_out_tt.md``).
   * - RT2
     - The pi model's run with whole-swing receiver capacitance set against a tree run with real receivers would book the receivers' error to the reduction.
     - serious
     - ``validate --reduction`` runs each stage into the fixed-capacitor tree and into the pi model with the same whole-swing capacitances, each edge with its own, beside the reference run with real receiver cells, which stays the gate's reference.
     - The split of each miss into the reduction's, the receivers' and the driver model's share in ``reports/held_out_tt.md`` from ``make validate`` at bff6aa5, and the unit tests of ``reduction_deck`` in ``validate_test.cpp``. On the three ``lumped_*_pins`` cases, whose load is mostly receiver pins, the reduction's share is 0.00 % at every slew, while the receivers' share, the fixed-capacitor tree against the real receivers, reaches +16.70, +19.76 and +10.91 %, which a comparison of the pi model with the real receivers would have booked to the reduction.
   * - RT3
     - The whole-tree load was chosen after a held-out net had been read, and its only figures would come from the gate.
     - serious
     - Eleven distributed lines of 4 to 32 sections, written by ``tools/ladder-nets``, joined the development nets, and the driver model study ran on them with the tree model before the held-out set ran. Eight new held-out lines, written by ``tools/held-out-nets`` with seed 20261, were committed on their own at 51d28fe, before the tree model first ran on them. The held-out nets of before stay in the gate.
     - ``reports/ceff_driver_models.md`` from ``tools/ceff-study`` at 39dc1ee, committed at bff6aa5, before ``make validate`` at bff6aa5 ran the held-out set with the tree model for the first time. The new held-out lines were committed at 51d28fe with no model run on them, and no run of the tree model took a held-out net before that ``make validate``.
   * - RT4
     - Nothing could catch a wrong tree Ceff, since OpenSTA's Ceff differs by design and a swapped rise and fall Ceff moves the delay within the bound.
     - serious
     - ``validate --reduction`` measures ngspice's own Ceff in the fixed-capacitor tree deck, the charge that the driver delivers until its pin reaches half the swing over half the swing, and ``dcalc --whole-swing-receivers`` loads the tree with the same fixed capacitors.
     - Test ``tree_ceff_ngspice`` on ``moderate_invx1_chain`` with INVx1_ASAP7_75t_R at 5 ps, where ngspice gives 2.874 fF rising and 2.492 fF falling and the tree Ceff 2.941 and 2.595 fF, each within half the difference of 0.383 fF, and its cases of swapped edges and of a difference just past half. ``tools/dcalc-compare`` holds the ramp's Ceff, which reads the pi model, to the ramp iteration on OpenSTA's pi model within 1 %, so the swap fault ``tests/faults/swap_c1_c2.patch`` fails there as well as on the pi model (on ``strong_bufx4f_kohm``, 32.94 fF against 6.15 fF rising).
   * - RT5
     - A Krylov fallback for large trees had no limit, no test and no way to switch each sink's receiver capacitance at its own threshold.
     - serious
     - No fallback. Every tree is integrated node by node up to 4000 nodes after 0 ohm resistors are joined, and a larger tree is an error that names the net. A line at the limit took 49 ns a node and step (README, "Current model").
     - Unit test ``TreeLoad.RefusesALoopAFloatingNodeAndATreePastTheNodeLimit``, with a line at the limit, one past it and one past it with a 0 ohm resistor, and ``TreeCeff.EachSinkSwitchesAtItsOwnCrossing`` in both orders of two sinks.
