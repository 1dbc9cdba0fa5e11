Design review table
===================

This table answers each finding of the plan's design review and each case of the second review of the plan. A row names the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row says so and the part stands in ``signoff/pending``.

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
     - The driver waveform model is a chosen part, selected on development nets kept apart from the held-out list.
     - Not built yet (``plan:ceff:iteration``, ``plan:validate:stage_delay``).
   * - DR2
     - The square-root rule gives about half of ngspice's sink slew, and two-stage paths come out 11 to 19 % short.
     - serious
     - Driver-pin and sink slews come from the driver model driving the full tree.
     - Not built yet (``plan:validate:sink_slew``, ``plan:validate:paths``).
   * - DR3
     - OpenSTA prints the near capacitance as ``C2`` and the far one as ``C1``, so a comparison by label fails every resistive net.
     - serious
     - Comparison by position, one pi model per driver pin and edge.
     - Not built yet (``plan:sta:opensta_compare``).
   * - DR4
     - A default group that takes the largest delay and the largest slew pairs one side state's delay with another's slew.
     - serious
     - For each entry the slowest side state by delay gives both delay and slew, edge by edge.
     - Unit test ``SlowestState.DelayAndSlewComeFromOneState`` with the slower state holding the smaller slew, in both orders. signoff's arcs check on the AOI22xp5 default groups.
   * - DR5
     - FAx1 SN depends on the CON load, and the kit's CON to SN arcs draw OpenSTA warning 1212.
     - serious
     - Every deck loads every output with the same load (``arc_deck``). No CON to SN arc is written.
     - The equal load is in every deck now. FAx1 itself is not built yet (``plan:cell:FAx1``).
   * - DR6
     - The rebuilt check fails when the merged library is compared with a library that holds only the sample.
     - serious
     - Per-cell files are committed, and ``[[rebuilt]]`` lists only the sample's per-cell files.
     - ``signoff run signoff/workingload.toml`` in ``make check``, which rebuilds INVx1 and AOI22xp5 in R.
   * - DR7
     - A cell left out of the library may still be used by the committed mapped netlist, and without INVx1 or NAND2xp5 ABC cannot map.
     - serious
     - The design is mapped afresh with each written library.
     - Not built yet (``plan:view:yosys_mapping``).
   * - DR8
     - Grid refinement by bisection turns a held-out slew into a grid point.
     - serious
     - Held-out slews lie one third into each interval, locked in ``spec/accuracy.toml``.
     - Not built yet (``plan:char:grid_refinement``, ``plan:validate:stage_delay``).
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
     - Unit test ``ArcDeck.SetsTemperatureLimitsAndOneModelInclude``. The FAx1 deck with CON open is not built yet (``plan:cell:FAx1``).
   * - DR12
     - MAJx2 and FAx1 take most of the CPU time, so a CI sample with them would not fit.
     - serious
     - The CI sample holds INVx1 and AOI22xp5 in R, and each stage of ``make check`` prints its wall time and transient count.
     - The CI log of ``make check``, and the report on the first cells.
   * - DR13
     - The shielding trend tested by input slew differs by 0.006 %, below the iteration's tolerance.
     - minor
     - The trend is tested over the driver's output edge.
     - Not built yet (``plan:ceff:iteration``).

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
     - FAx1 SN tables hold for equal loads. With 2.88 fF on SN and 11.52 fF on CON, OpenSTA reads about 77 ps where the cell takes about 153 ps, and no check sees it.
     - serious
     - FAx1 stays out of every written library until its SN model accounts for the CON load, and the held-out check gets unequal CON and SN loads.
     - An ngspice run of FAx1_ASAP7_75t_R at TT with A rising in 20 ps, B high, CI low and 2.88 fF on SN gave an SN delay of 76.8 ps with 2.88 fF on CON and 152.7 ps with 11.52 fF. FAx1 is not built yet (``plan:cell:FAx1``, ``plan:validate:fax1_unequal``).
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
     - The project applies no wider bound. A cell or arc that misses the stated limit is left out of the library and listed with its error.
     - Test ``no_wider_bound``, which fails when the signoff configuration sets ``wider``.
