Design review
=============

This table keeps every finding of the plan's design review with the fix the project carries and
the test or run that covers it. The first review of the plan had three reviewers, each hunting
one kind of failure (ordinary operation, limits and errors, budgets). Rows 12 to 16 come from a
second reading of the plan and the specification, in which nothing was simulated. Rows 17 to 21
come from one more reviewer, who worked cases through the plan's measured budget and its rule for
the macro's per-bit constraints. Rows 22 to 28 come from a reviewer who had the plan, the
requirements of the wire side and ``doc/wires.md``, and nothing else. Rows 29 to 35 come from a
reviewer who had the plan, the requirements of the macro and ``doc/macro.md``, and nothing else,
and rows 36 to 38 from the runs of the macro that followed. Rows 39 to 43 come from a reviewer who
had the requirements and the plan after it was rewritten for the reference bench, the clock
arrival by stored state and the budget's decisions, and nothing else. Rows 44 to 57 come from one
more reviewer, who had the requirements of the reference bench, the plan and a description of the
reference, the command layer, the fault copies and the budget lines as they were built, and
nothing else. Rows 60 to 67 come from a reviewer who had the requirements, the plan and the
description of the three-pole reduced wire model in ``doc/wires.md`` and ``doc/macro.md``, and
nothing else, and who worked cases on trees of its own making. A row whose
part is not built yet says so, and its part stands in ``signoff/pending`` with the rule it must
keep.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Wire resistance read in ohms. A reference that took its RC through our own SPEF reader
       moved with the model, so no arc changed.
     - high
     - The case generator writes the reference trees as ``wires.sp`` in ohms and farads by a
       writer of its own, from the same geometry as ``wires.spef``. The reference never reads
       SPEF.
     - ``WireFiles.OneTenMicrometreMetal2SegmentInBothFiles`` writes one 10 um Metal2 segment
       through both writers and reads 5.15 ohm and 0.93 fF from each, with the per-micron values
       from the kit's LEF (``Lef.KitMetal2PerMicron``).
       ``WireFiles.BothWritersAgreeOnABranchedNet`` holds the two files' totals equal on a
       branched net, and ``Spef.UnitsScaleTheSameNetToTheSameOhmsAndFarads`` reads one net in
       ohms and picofarads and in kilohms and femtofarads. The fault entry comes with the macro
       (``plan:fault:resistance-unit``).
   * - 2
     - Sign of m2 flipped. Every tree fails the realisability check, every arc leaves the
       library, and a missing arc is no failing item.
     - high
     - ``cibank reference`` prints a figure for every arc the block implies and counts a missing
       arc as failing. The unrealisable-net count is a figure with a limit of zero.
     - ``Realisability.NegatedSecondMomentsAreRefused`` refuses a real tree's moments with m2
       negated, and ``PiModel.RefusesAnUnrealisableAdmittance`` refuses its admittance with y3
       negated. Each limit of the check has a case just past it in
       ``tests/unit/rc_tree_test.cpp``. The unrealisable-net count is printed by gen-case and the
       wire study. The reference's structure bench prints ``unrealisable_nets`` and ``missing_arcs``,
       each a spec row of ``signoff/rb4x2.toml`` with a limit of zero. The fault entry is not built
       yet (``plan:fault:m2-sign``).
   * - 3
     - downto inverted. Flipping the attribute crashes the writer's order check, and swapped bit
       timing moves clock-to-Q less than its bound.
     - high
     - The fault patch goes in the bit-to-pin-group mapping. The case generator refuses a case
       whose swapped pairs differ in D setup by less than twice the 5 ps bound.
     - gen-case prints every swapped pair's margin and refuses a case under 10 ps
       (``FaultMargins.LimitsAndJustPast``, and the least pair in either order in
       ``FaultMargins.PairMarginIsTheLeastOverThePointsInEitherOrder``). CI's ``make
       case-check`` prints the margins of rb4x2, whose least pair (bits 1 and 2) is 21.42 ps, and
       ``FaultMargin.Rb4x2PairMarginHoldsToNgspice`` rebuilds that margin from ngspice runs of the
       three nets within 1 ps. ``GenCase.RefusesACaseUnderAMarginOrWithAnUnrealisableNet`` holds
       the refusal just past each limit. ``tests/faults/downto.patch`` inverts ``bit_pin_name``,
       the one mapping from bit index to pin group that the writer's order check also uses, and is
       the ``[[fault]]`` entry of ``signoff/rb4x2.toml``, whose build remakes the macro from the
       copied cache. ``DowntoFault.PatchedCopyWritesBitZeroOnTheTopBitWithoutAnError`` compiles a
       patched copy of the writer and shows that it writes bit 0's tables on the top bit with no
       error from the order check.
       Until the macro exists the margin is the wire part of D setup. The mapping patch and its
       fault entry come with the macro (``plan:macro:rb4x2``, ``plan:fault:downto``).
   * - 4
     - Enable sense of ebufn_2 inverted in the deck. The measure finds no edge and the build
       stops, which is no catch.
     - medium
     - The sense lives in one table (``three_state_senses`` in ``src/charlib/cells.cpp``) that
       the Liberty writer uses for ``three_state`` and the enable and disable senses. The decks
       drive the edges that the arc specification gives, so a patch to the sense table still
       builds to the end.
     - ``CellSpecs.SenseTableAgreesWithDisabledLevels`` in ``tests/unit/charlib_cells_test.cpp`` holds the
       two descriptions equal on a clean copy. The fault entry comes with the macro
       (``plan:fault:ebufn-sense``).
   * - 5
     - The run cache was keyed on the deck, the ngspice version and the kit's version file, so a
       changed model file reused stale results.
     - medium
     - The key is a SHA-256 over the deck text, the full ``ngspice -v`` text and every file the
       run loads: the ``.spiceinit``, the OSDI modules it names, ``cornerMOSlv.lib`` with the
       includes of its section, and the cell netlist. A missing file fails the run.
     - ``tests/unit/spice_cache_test.cpp``: one changed byte in a copied model file misses the
       cache, and a missing included file throws.
   * - 6
     - Setup and hold error stack from interpolated stages and per-bit push-out limits.
     - high
     - Constraints that feed the macro are run per bit with the bit's own bit-line pi on Q, at
       the clock slew the bit sees.
     - Built: every constraint of the macro is bisected per instance with its own output wire's
       pi (``MacroConstraintsKit.FlopSetupWithAPiAndWithACapacitor`` bisects one flop setup with a
       pi and with a capacitor of the same total), along the data slew at the clock slews that the
       instance sees (``AlongDataRule.*``). Stage sweeps are held to 0.2 ps by
       ``StageSweep.InterpolationAtAnUnseenSlewAddsUnderTheTarget``.
       ``FlatCheck.ComposedSetupOfOneBitHoldsInTheWholeBlock`` runs the flat block 5 ps either side
       of D[1]'s committed setup. The reference's setup and hold pairs judge D[k] at every unseen
       point (``make reference-listed``, because the D[k] tables are left out of the macro).
   * - 7
     - D2M as the product metric, while internal wires see slow ramps, and ln 9 where the 20 and
       80 percent thresholds need ln 4.
     - medium
     - The ramp two-moment metric is the product default, and slew factors come from the
       header's thresholds.
     - ``RampMetric.MatchesNgspiceOnA600MicrometreMetal2Line`` runs ngspice on the line of
       the second wire writer for a step and a 200 ps slew and holds the ramp metric within
       3 and 0.5 percent, while Elmore misses the step by more than 20 percent.
       ``Slew.FactorFollowsTheThresholdsAndDerate`` gives ln 4 for 20 and 80 percent and ln 9
       for 10 and 90 percent. The wire study (``doc/wire_study.md``) reports all three metrics
       on every net of every case.
   * - 8
     - A 1 percent midpoint rule never ends for small constraints and grows tables past reason.
     - high
     - Targets are 2.5 percent or 1 ps for delay and slew, 1 ps for constraints. An axis stops at
       16 points, and a table at the cap with an interval over target is a listed miss.
     - ``tests/unit/charlib_table2d_test.cpp`` (just past and just under each target, the cap
       with a miss) and ``tests/unit/charlib_pending_test.cpp`` (a miss needs its pending row).
       The grid sizes reached are printed by ``cibank cells`` in every CI run.
   * - 9
     - CI time of 110 to 300 core-minutes with unseeded bisections.
     - high
     - Seeded bisection, independent pins in one transient, and a fixed CI sample within 90
       measured core-minutes.
     - ``.ci/run`` prints the measured core-minutes of every stage. The bisection starts from a
       neighbour with a 32 ps bracket, and the cell library's constraint tables leave CI (row
       17). Separate flops are not bisected in one transient, because a review run measured 25
       flops in one netlist at 1.4 to 1.9 times the cost per flop of separate runs.
   * - 10
     - A reduced SPEF with one resistor a sink gives wrong near-sink delays, and OpenSTA adds the
       pin capacitances a second time.
     - medium
     - Each net is an ``*R_NET`` with ``*C2_R1_C1`` for the wire alone and one ``*RC`` a load.
     - Not built yet (``plan:spef``).
   * - 11
     - The claimed 20 times speed of composition over flat runs does not hold for clock-to-Q at
       W = 4.
     - medium
     - The ratio is measured per class of table in ``make study``.
     - Not built yet (``plan:study``).
   * - 12
     - WE drives both the clock gate's GATE and the scan flop's D, but WE setup and hold would be
       taken from the clock gate alone, so a WE change that meets the gate can still corrupt SO.
     - high
     - WE setup and hold are composed for both receivers, each with its own WE wire and clock
       delay, and the larger is written at each point. The reference checks both receivers.
     - Built: the clock gate's GATE and the scan bit's D are each bisected with their own WE wire
       and clock arrival, and ``largest_table`` writes the larger at each point
       (``LargestTable.EachPointTakesTheLargerInEitherOrder``, with the larger table in either
       place). The reference's we bench judges both receivers by pairs.
   * - 13
     - No reset timing on the macro: no clear arc from RESET_B, no recovery or removal, and no
       minimum pulse width on CLK, ALE or RESET_B.
     - high
     - Clear arcs in the cells, and clear, recovery, removal and minimum pulse width on the
       macro, each RESET_B constraint from the worst flop, with reference figures and bounds.
     - The cells are built: the clear and preset arcs (``IdealFlop.ClearTakesTheSlowerClockLevel``
       in ``tests/unit/charlib_clocked_measure_test.cpp``), and recovery, removal and the pulse
       widths of CLK, GATE and RESET_B in the cell library, judged by ``signoff``. The macro has
       RESET_B to Q[k] and SO clear, RESET_B recovery and removal from the worst flop, and the
       pulse widths of CLK, ALE and RESET_B, which ``signoff run signoff/rb4x2.toml`` simulates
       where it finds an input sequence. ``FlatCheck.ComposedClockPulseWidthHoldsInTheWholeBlock``
       runs the flat block at the composed CLK high pulse and 30 percent under it. The reference's
       clear, recovery, removal and pulse benches judge them at the unseen points.
   * - 14
     - The push-out rule has no meaning for a latch, whose closing edge starts no Q transition,
       or for a disabled clock gate, whose glitch has no normal edge.
     - high
     - Latch constraints are taken at GATE falling by D-to-Q push-out and the held value. A
       disabled clock gate is judged by the height of the GCLK glitch. Both rules hold in the
       cell runs and the reference runs.
     - Built in the cell runs: ``IdealConstraint.HeldValueAtTheLimit`` and
       ``IdealConstraint.GlitchHeightAtTheLimit`` in ``tests/unit/charlib_constraint_ideal_test.cpp``
       and ``ConstraintCases.RulesOfTheLatchAndTheClockGate`` in
       ``tests/unit/charlib_constraint_test.cpp``. The macro's per-instance bisections use the same
       sequences and rules, and so do the reference's address and we benches.
   * - 15
     - The plan let a class of arcs take a bound up to twice the stated one, so an arc 8 percent
       off could ship under a 10 percent class bound.
     - high
     - The project keeps the stated bounds for every class. No sign-off configuration carries a
       ``wider`` key, and an arc that misses is left out of the library and listed by name.
     - ``signoff/cells.toml`` has no ``wider`` key. The reference row in ``signoff/pending``
       carries the rule for ``cibank reference``.
   * - 16
     - The study gave no figure for the pi model's own loss, because every variant loaded the
       driver with the same pi.
     - medium
     - For each driven net the driver is simulated with the pi and with the full RC tree, and the
       difference in driver-pin delay and slew is reported as the pi loss beside the Elmore and
       D2M errors.
     - The wire study (``make wires``, ``doc/wire_study.md``) simulates every driven net's cell
       twice in one transient, into the pi and into the full tree, and reports the loss at the
       driver pin per case. The per-arc-class report of the macro comes with ``plan:study``.
   * - 17
     - CI over its 90 core-minutes on the plan's own figures, because the budget left out the
       reference bench, ``signoff`` on the macro and the fault copies. A fault copy that changes
       every pi load would rebuild the whole macro.
     - high
     - Every CI item is in the budget. Fault copies find the clean run's cache and rebuild only
       what their check reads. An unseen constraint point in CI is decided by two flat runs at
       the composed value plus and minus the bound, and the full bisection belongs to
       ``make study``. The cell library's constraint tables leave CI: ``make library`` builds
       them, and CI rebuilds a fixed sample of delay, slew and capacitance arcs.
     - ``.ci/run`` prints the measured core-minutes of every stage, and the macro's stage runs and
       constraints apart. The downto fault's build compiles ``cibank`` alone in a CMake folder of
       its own (the copied CMake cache names the original source folder) and remakes the macro
       from the copied ngspice cache. The reference runs as benches of ``signoff/rb4x2.toml``. The
       other fault copies are not built yet (``plan:fault:*``).
   * - 18
     - The 5 ps step rule was to be decided by a bisection at 1 ps, the setting that aborted with
       ``Timestep too small`` in 12 of 25 single-flop runs, so nearly every CI run would fail.
     - high
     - The step of each table class is decided by the output's crossing time at three fixed
       separations, at 5 ps and at 1 ps. Every deck runs its transients with a largest step a
       ten-thousandth short of its step, first shown on a kept deck that aborts without it.
     - ``TimestepAbort.KeptDeckAbortsAndTranLinesKeepItsCrossings`` in
       ``tests/unit/spice_timestep_abort_test.cpp`` runs the kept deck of
       ``tests/cases/timestep_abort/``, which must abort, and again with the tran lines, which
       must give the same crossings within 0.05 ps. ``StepDecision.*`` in
       ``tests/unit/charlib_constraint_test.cpp`` hold the decision. ``cibank cells`` prints the
       decision of each class.
   * - 19
     - The clock gate's GATE-falling setup has no GCLK edge when GATE falls in time, so a push-out
       measure fails and the arc goes missing. Judged by settling instead, a runt of 0.53 V at the
       slow corner passes.
     - high
     - Where GCLK must stay low (GATE falling before the edge for setup, GATE rising after it for
       hold) a trial is judged by the glitch height, under 10 percent of the supply. Where GCLK
       must pulse it is judged by push-out.
     - ``IdealConstraint.GlitchHeightAtTheLimit`` in
       ``tests/unit/charlib_constraint_ideal_test.cpp`` (an ideal cell just past the 10 percent
       glitch) and ``ConstraintCases.RulesOfTheLatchAndTheClockGate`` in
       ``tests/unit/charlib_constraint_test.cpp``. The reference's we bench applies both rules at
       GCLK.
   * - 20
     - The budget's cut to a two-bit block with one address bit (rb2x1) leaves A[0:0], so a writer
       that reverses the ascending bus writes the same text and no read-back sees it.
     - medium
     - The cut case is rb2x2, so both bus orders keep two bits.
     - ``tests/cases/rb2x2`` is written by ``make cases`` with D[1:0] and A[0:1]. CI's
       ``make bus-order`` holds the order that OpenSTA and Yosys read from the built rb4x2 macro to
       block.toml, and ``BusOrder.*`` in ``tests/unit/views_bus_order_test.cpp`` fails it on a
       wrong downto, a reversed range in either direction and a missing bus.
   * - 21
     - Both 0.5 ps decisions sat on a 0.5 ps result grid, where a shift of 0.99 ps becomes 0.5 or
       1.0, so a case just past the limit cannot be written.
     - medium
     - The step decision compares crossing times at fixed separations, never bisection results.
       The middle check of the clock-slew interpolation bisects to 0.1 ps.
     - ``StepDecision.JustPastHalfAPicosecondInBothDirections`` in
       ``tests/unit/charlib_constraint_test.cpp``. The middle check comes with the macro
       (``plan:macro:rb4x2``).

   * - 22
     - The plan's composition section names D2M as the default wire model, while its moment
       engine makes the ramp metric the product. On rb4x2's far bit with a 431.6 ps clock slew,
       D2M puts the clock about 8.5 ps early, over the 5 ps bound of D setup.
     - medium
     - The ramp two-moment metric is the product's (``doc/wires.md``). Elmore and D2M are study
       metrics only.
     - The macro's choice of metric came with the macro, and its D setup is judged by the
       reference's setup pairs (``make reference-listed``).
   * - 23
     - The row 7 test could not tell the metric from one that is D2M at a step and Elmore at a
       slow ramp, and the ramp time of a Liberty slew was not stated.
     - medium
     - The ramp time is the slew times the derate over the difference of the slew thresholds
       (``doc/wires.md``), and a middle slew on a longer line separates the metrics.
     - ``RampMetric.MiddleSlewOnA1500MicrometreLineSitsBetweenD2mAndElmore`` runs ngspice on a
       1500 um Metal2 line at a 60 ps slew, holds the metric within 2 percent and both Elmore and
       D2M more than 10 percent away.
   * - 24
     - The quadrature sink slew misses 5 percent or 2 ps at middle input slews (a 1000 um line
       at 36 ps gives 6.8 percent).
     - low
     - The wire study judges every sink slew against that bound at 50, 150 and 500 ps. A fit that
       also uses m3 is not built.
     - ``make wires``. The misses stand in ``signoff/pending`` as ``wires:two-moment-slew``.
   * - 25
     - Unseen points are drawn before any refinement exists, so one could land on a later grid
       point. The constraint plane's clock axis came from the flop's own CLK axis, while the
       macro's D setup is related to the CLK port, which drives sg13g2_buf_8.
     - medium
     - The clock axis is sg13g2_buf_8's input axis. Points sit at random shares of their
       intervals away from the ends and the midpoint.
     - ``UnseenPoints.EachPlaceLiesWhereItsNameSays``. The check that a point stays off the
       refined grid is not built: the reference takes the points as drawn, and a load point on AQ
       or SO moves to the same share of its own axis (``MappedLoad.SameIntervalShareAndFractionOnAnAxisWithOtherEnds``).
   * - 26
     - The realisability limits at their edges: the root has zero moments, a wire of zero length
       has no pi, and a zero variance leaves the log-normal undefined.
     - low
     - The root is left out of the node conditions, a zero variance is a pure delay, a SPEF net
       without a resistor is refused, and every floorplan wire has a length of 10 um or more.
     - ``RampDelay.ZeroVarianceIsAPureDelay``, ``Spef.NetWithoutResistorOrConnectionIsRefused``
       and the limit cases of ``tests/unit/rc_tree_test.cpp``.
   * - 27
     - It was not stated which cell library gen-case reads, and CI regenerates rb4x2 before the
       library sample exists on a clean clone.
     - low
     - gen-case reads the committed ``lib/sg13g2_cibank_typ.lib``, and sg13g2_lgcp_1's slew is
       looked up at the trunk's slew at its CLK pin (``doc/wires.md``).
     - CI's ``make case-check`` on a clean clone.
   * - 28
     - The plan's own CI figures (build, cell sample, the macro's constraints, the reference and
       ``signoff`` on rb4x2) add to 77 to 100 core-minutes before the macro's delay tables and the
       fault copies.
     - medium
     - The macro's stages are measured when they are built, and CI's case is cut to rb2x2 if the
       total is over 90 core-minutes.
     - ``.ci/run`` prints the measured core-minutes of every stage. The macro's stages come with
       the macro (``plan:macro:rb4x2``).
   * - 29
     - The CLK axis of the macro's constraint tables kept the kit's seven slews. The clock arrival
       enters every D, WE, SI, SE and RESET_B constraint one for one, and sg13g2_buf_8's delay bends
       over the top interval, so D[k] hold at a CLK slew of 1885 ps would be about 8 ps optimistic.
     - high
     - The CLK axis of each flop's table, and the slew axis of each pulse width table, gain composed
       midpoints until the interpolation holds the 1 ps constraint target. The clock stages are
       refined, so this costs no run.
     - ``RefineComposed.*`` in ``tests/unit/macro_compose_test.cpp`` (a bend just past the target
       in the first and in the last interval, just under it, the cap). CI's ``make macro`` writes
       the refined axes.
   * - 30
     - The macro's delay tables are not refined by composed midpoints, so the last slew interval
       carries up to 17 ps of interpolation error (about 1.9 percent) on the enable arc by the
       kit's own tables.
     - medium
     - Not built: a point between the macro's slews needs new runs of the last stage. The axes
       stand as they are and ``signoff``'s between-point checks judge them.
     - ``plan:macro:axes`` in ``signoff/pending``, and ``signoff run signoff/rb4x2.toml``.
   * - 31
     - The judged window of a macro constraint is four reference delays where the cell library's is
       two. The cause is the RC settling of a weak output into its net (sg13g2_lgcp_1 into 111.8 fF
       reaches 1.03 V two delays after the edge into a plain capacitor too), not the pi, and the
       flat reference must judge with the same window or it turns a good WE setup into a miss.
     - medium
     - The cause is stated as such in ``doc/macro.md``. The reference is not built yet, and its row
       carries the window.
     - The reference's constraint pairs judge with four reference delays (``doc/reference.md``).
   * - 32
     - AQ and SO took sg13g2_ebufn_2's load axis up to 604.5 fF, past sg13g2_dlhq_1's 0.3 pF, and a
       run length looked up past a table's end could come out short if the lookup clamped.
     - medium
     - Each output takes the cell library's refined load axis of its driving cell. Run lengths
       extrapolate along a table's end interval and never clamp.
     - ``make macro`` writes AQ with sg13g2_dlhq_1's eight loads up to 300 fF.
   * - 33
     - The minimum pulse width adds two separate edges' arrivals to the receiver's own width, while
       the far flop sees RC edges, so the sum could be either optimistic or pessimistic.
     - medium
     - A second simulation of the whole block holds the composed width.
     - ``FlatCheck.ComposedClockPulseWidthHoldsInTheWholeBlock`` runs the flat netlist with the CLK
       high pulse 5 percent wider than the composed width, where every storage flop must store D
       by its push-out limit, and 30 percent narrower, where one must not.
   * - 34
     - The constrained axis is refined in pin slew and published in port slew. On a data wire with
       40 ps of its own slew the first interval's port midpoint maps to 94.3 ps at the pin rather
       than 100.7 ps, about 2 ps of setup at the kit's slope.
     - low
     - Not changed. rb4x2's D wires are laid short. The reference's pairs judge the published
       tables at the unseen points.
     - The setup and hold pairs of ``make reference`` and ``make reference-listed``.
   * - 35
     - The middle check of the clock gate's and the scan bit's tables compares a 0.1 ps middle with
       ends bisected to 0.5 ps, so up to 0.5 ps of a difference is rounding.
     - low
     - Not changed. A table over the limit is listed as a miss with its figure and kept in the
       library, because the check is of the method and the setup bound at unseen points is 5 ps.
     - ``AlongDataRule.MiddleJustUnderAndJustPastTheLimit``. Misses stand in ``signoff/pending``
       as ``macro:`` rows.
   * - 36
     - The macro's per-instance constraint bisections cost 325 core-minutes for rb4x2 (``make macro``
       at typ: the two latches 194, the scan bit 86, the clock gate 17, the four storage flops about
       28), against 20 to 30 in the plan's budget, and ``signoff`` on the macro with the downto fault
       took 105 core-minutes of CPU on a loaded machine. The plan's next cut, rb2x2, keeps both
       latches, the scan bit and the clock gate, so it saves less than a tenth of that.
     - high
     - The whole macro is built by ``make macro`` and committed, and ``signoff`` judges the committed
       file, as it does the cell library. CI builds a fixed sample with ``make macro-sample``: every
       delay, slew, capacitance and pulse width table, and the storage flops' D setup and hold. The
       downto fault names one item, so its copy re-simulates that item alone, which still took
       ``signoff`` about 27 minutes of wall time. CI stays over its budget, and the overrun stands
       in ``signoff/pending``.
     - ``.ci/run`` prints the core-minutes of the sample's stage runs and constraints, and of
       ``signoff`` with the fault. ``budget:ci`` in ``signoff/pending``.
   * - 37
     - A per-bit composed setup sums the clock path's stages, whose wire loads take the flops' pin
       capacitances from the cell library at one state. In the flat block the clock reaches
       storage_1 5.1 ps earlier than composed with every flop at 0, and 13.6 ps earlier after bit 1
       stores a 1, so D[1]'s setup is optimistic past the 5 ps bound.
     - high
     - Not fixed. The D[k] setup tables are left out of the macro and listed, and so are the hold
       tables, pessimistic past the bound at every unseen point of the reference. A fix needs the
       clock path's arrival bounded over the flops' states (``plan:macro:arrival-by-state``).
     - ``FlatCheck.ComposedRisingSetupOfOneBitHoldsInTheWholeBlock`` and
       ``FlatCheck.ComposedFallingSetupOfOneBitHoldsInTheWholeBlock``, each a listed miss, and the
       hold pairs of ``make reference``.
   * - 38
     - A bank's bits pair with a bus's bits by position in OpenSTA and by index in ``signoff``, so a
       per-bit function naming one bank bit reads differently in the two on the ascending A and AQ,
       and ``signoff``'s logic check failed AQ[0] and AQ[1].
     - high
     - Q and AQ read their banks by a bus-level function (``IQ``, ``IAQ``), which both read alike.
     - ``BusFunction.IsWrittenOnTheBusGroupAndRefusedBesideABitsOwnOrOnAnInput``, and ``signoff``'s
       logic check on the macro.
   * - 39
     - The state rule took a rising D arc as storing 0 for every constraint. A hold with D rising
       must capture the old 0, so the flop stores 1 before the edge, and D[1]'s hold would take
       an arrival 8.5 ps too late, pessimistic past the 5 ps bound.
     - high
     - Before the measured edge a flop holds the complement of what the test makes it capture:
       the new D for a setup, the old D for a hold. The reference's constraint pairs set each flop
       up that way. The composition's clock arrival by stored state is not built yet
       (``plan:macro:arrival-by-state``), so the D[k] setup and hold tables stay out of the macro
       and listed.
     - ``constraint_pairs`` in ``src/reference/bench.cpp`` and ``SecondSimulation.SetupPairOfOneBitSeparatesAsTheFlatBench``,
       which holds the bench's D[1] setup pair to a pair built apart in the test. ``make
       reference-listed`` measures the D[k] hold pairs that the pending rows quote.
   * - 40
     - The resistance-unit fault changes every tree, so a copy that rebuilds the macro sample costs
       about 37.5 core-minutes, and one that does not leaves the reference reading the clean
       Liberty.
     - high
     - A fault's build remakes only what its named row reads, and each fault's cost is printed.
       The downto copy compiles cibank through the compiler cache that the clean build filled
       (keyed on paths relative to the project), finds all 299 ngspice runs of the sample in the
       copied cache, and ``signoff`` then runs the enable bench alone. The resistance-unit fault
       is not built yet (``plan:fault:resistance-unit``).
     - ``.ci/run``'s budget lines for the downto fault's build and its row.
   * - 41
     - The budget does not close at its own caps: the items no decision touches already come to
       about 61 core-minutes, and the reference and four faults at their caps leave 5 for
       ``signoff``'s own checks of the macro, which cost far more.
     - high
     - The budget is a table of measured lines, one a CI stage, with the macro's sign-off split
       into the reference benches, the fault and ``signoff``'s own checks. The reference in CI
       runs one unseen point a bench. While the total is over 90, ``budget:ci`` stands in
       ``signoff/pending`` with the measured lines, and CI fails if it is over and the row is
       missing.
     - ``.ci/run``'s budget table, and ``budget:ci`` in ``signoff/pending``.
   * - 42
     - If the macro's configuration listed corners whose macro CI neither builds nor judges, every
       reference row there would find a missing arc on every landing.
     - high
     - ``signoff/rb4x2.toml`` lists typ alone, the one corner whose macro is committed and whose
       sample CI builds (``MACRO_CORNER`` of the Makefile), and the reference benches run at the
       corners it lists.
     - The corner list of ``signoff/rb4x2.toml`` against the Makefile's ``MACRO_CORNER``.
   * - 43
     - Neither load reading of Q[i] has headroom while Q[1] holds 29.85 fF of output wire: the kit's
       reading finds CLK to Q[1] 8.2 percent off in ``signoff``, and ``signoff``'s reading leaves a
       timed path about 1 percent of its 10 percent bound in OpenSTA.
     - medium
     - Not built yet. The case generator is to place each read port at its Q port, so that Q[i]'s
       own capacitance falls to the read port's, about 4.5 fF (``plan:gencase:read-port-at-q``).
     - The timed paths of top.v and both readings of the largest Q pin, when built.
   * - 44
     - The plan now asks for a disable transition that is the output stage's own turn-off, 46 to
       237 ps in the kit's tables at every load, while the reference measures the pulled output's
       transition, about 20 kOhm times the load, as the cell library's disable arc does today.
     - high
     - The reference follows the cell library's present definition, so the two agree. The
       turn-off definition is not built yet (``plan:charlib:disable-transition``); the reference's
       disable bench moves with it.
     - ``SecondSimulation.DisableOfOneBitAgreesWithTheFlatBench`` holds the bench's disable delay to
       a deck of the read port alone.
   * - 45
     - The downto fault names Q[0]'s enable row, whose margin the case generator does not check
       (it checks D[i] setup of the swapped pairs); with the read ports moved to their Q ports the
       OE_N wires may differ too little for the row to turn.
     - medium
     - Not changed. The fault's copy prints the row's figure, 853 percent of the bound in the run
       of ``signoff run signoff/rb4x2.toml --only faults`` on this branch, which is far from the
       bound. The read ports do not move yet (``plan:gencase:read-port-at-q``), and the row must
       be checked again when they do.
     - The downto fault's row in CI.
   * - 46
     - A totals check of the flat netlist through the model side's SPEF reader would refuse the
       resistance-unit fault's copy before any run, so the fault could not be caught.
     - high
     - The flat netlist reads wires.spef's totals with a reader of its own in src/reference, which
       a patch of src/rc cannot reach.
     - ``src/reference/wire_files.cpp`` and its tests in ``tests/unit/reference_flat_test.cpp``.
   * - 47
     - The benches have no class for WE, SE, RESET_B recovery and removal, A[j] at ALE falling
       or the pulse widths, and those classes need the cell library's own rules (removal by the
       held value, A[j] setup by the D-to-Q push-out, the WE glitch rule) with a rule for pins
       whose table is the worst of several receivers (the safe side works at every receiver and
       the unsafe side fails at one at least).
     - high
     - The benches we, se, recovery, removal, address and pulse decide those classes by pairs,
       each by the cell library's own rule for it. Where the macro's table is the worst of several
       receivers (WE, RESET_B, the pulse widths), the safe side must work at every receiver and
       the unsafe side fail at one at least.
     - The rule functions' tests in ``tests/unit/reference_constraints_test.cpp``, and the pairs of
       ``make reference`` at every unseen constraint point.
   * - 48
     - The four side states can miss the slowest state a table without a ``when`` must give: no
       bit ever switches against all the others stored at the opposite level.
     - medium
     - ``--each-bit-alone`` adds each bit rising or falling alone against all the others.
       ``make reference`` does not run it, because it triples the cost, and CI's sample runs the
       two mixed states alone (``reference:side-states`` in ``signoff/pending``).
     - ``make reference --each-bit-alone`` when run.
   * - 49
     - Scaling a load point on AQ and SO by the ratio of the axes' ends puts some points within
       about 2 fF of an AQ grid point, so a point meant between grid points is lost.
     - low
     - A point moves to the interval at the same share of the output's own axis, the last kept
       last, at the same fraction of it.
     - ``MappedLoad.SameIntervalShareAndFractionOnAnAxisWithOtherEnds``.
   * - 50
     - One configuration cannot gate both the sample and the full run: the full run's figures
       are gated by nothing.
     - medium
     - ``make reference`` runs with ``--check``, which exits non-zero after printing when a figure
       is outside its bound.
     - ``FiguresOutsideBounds.JustPastEachBoundAndGarbledLines``.
   * - 51
     - An arc left out of the macro would stop its bench, or leave its spec row without a
       figure.
     - medium
     - A bench skips a listed arc, or a listed table, with a line in its log and prints no figure
       for it, and a listed arc has no spec row. A row whose figure is missing is an error in
       ``signoff``, so a fault's row cannot silently go missing.
     - ``ListedTimings.OnlyRowsOfTheCornerAndBlock`` and the spec rows of ``signoff/rb4x2.toml``.
   * - 52
     - A fault copy could compile everything again or read stale objects, and its row could read
       the clean Liberty.
     - medium
     - The copy compiles through ccache keyed on paths relative to the project, in a CMake folder
       as deep as ``build``. A probe copy with the downto patch hit 44 of 45 compiles, the patched
       file missing. The fault's build writes the patched sample over ``lib/rb4x2_typ.lib``, which
       the bench reads.
     - The downto fault's row (853 percent of the bound in the copy against 50.9 clean).
   * - 53
     - The budget's remainder line holds whatever is not timed apart, such as the copying of a
       fault's tree, so a fault's own line can look cheaper than it is, and core-minutes move with
       the machine's load by about 1.4 times.
     - medium
     - The fault's build is timed inside its build command and its row by the bench's own log,
       the fault check's wall time is printed from ``signoff``'s report, and the budget figures
       are taken on a clean clone with no other ngspice run beside it.
     - ``.ci/run``'s budget table.
   * - 54
     - A failed build can leave an older output beside newer ones, and a write that fails between
       renames leaves a mixed set.
     - low
     - Not changed. ``cibank macro`` renders its four files before it writes any and renames
       them into place at the end; stale files of an earlier build are not removed.
     - ``MacroCase.FlatNetlistFailureWritesNoFile``.
   * - 55
     - CI's sample never runs the all-rise state, the latest clock by the plan's own figure, so a
       miss seen only there passes CI.
     - low
     - Not changed, to hold CI's cost. ``make reference`` runs it.
     - ``make reference``.
   * - 56
     - The clear bench's CLK-high state may never reach the flops, whose clock comes through the
       clock gate.
     - low
     - WE is high throughout the clear bench, so the clock gate passes CLK and the flops see its
       level.
     - The clear bench's two states, whose fastest and slowest differ by up to 115 ps on SO at the
       last unseen point (``make reference``).
   * - 57
     - The pair rule of a class without a clock edge (removal, the RESET_B pulse, A[j] hold) never
       separates if it is judged by push-out.
     - high
     - Each class is judged by the cell library's own rule for it.
     - ``ReferenceHeld``, ``ReferenceGlitch``, ``ReferencePulseHeight`` and ``ReferencePulseCorners`` in
       ``tests/unit/reference_constraints_test.cpp``, each just past its limit on each side.
   * - 58
     - A clock gate latch closing on a slow GATE resolves after the judged window.
     - high
     - GCLK is judged until 2 ns after CLK's crossing.
     - ``KitConstraint.HoldOfTheClockGateHoldsToTheEndOfALongRun``.
   * - 59
     - At fast OE_N edges Q[0]'s enable table was 4.5 to 6 ps slow, because the two-moment
       sink slew at read_port_0:TE_B was 41.3 ps where the block has 22 ps.
     - high
     - Wires use the three-pole reduced model, and port-fed stages run behind it.
     - The enable probe point at 30 ps and 8 fF, ``ReducedModel.MatchesNgspiceAtTheNearAndFarEndOfOeN``.
   * - 60
     - On a long, heavily loaded port tree the pin slew can fall as the port slew rises from a
       step (the reviewer's 5 mm OE_N spine: 349.3 ps for a step, 348.0 ps at 30 ps), so
       ``port_slews_giving`` has no answer for some pin slews and the build stops.
     - high
     - Not mended. rb4x2's trees build. The constraint tables still map pin slews back to port
       slews, and a case that stops stands in ``signoff/pending`` as
       ``review:wires:inverse-slew``.
     - ``InputSlewGiving.InvertsTheSinkSlew`` on rb4x2's OE_N; ``make macro`` of a larger case,
       not run.
   * - 61
     - Three poles miss at near-end sinks of the largest port trees at fast slews.
     - high
     - Not mended. The wire study finds one sink delay of rb32x5 over the bound at 50 ps and none
       of the smaller cases; it stands in ``signoff/pending`` as ``wires:reduced-delay``. The
       study's fastest slew is 50 ps. An order chosen a net by Arnoldi steps until every sink
       settles is the proposed fix.
     - ``make wires`` (doc/wire_study.md).
   * - 62
     - Three shared poles cannot fit a tree with many branches at the root (a star), which a
       SPEF from another source may hold.
     - low
     - As row 61.
     - None yet.
   * - 63
     - The union of the WE and RESET_B constraint axes, each mapped back by a bisection, may hold
       two slews that print alike.
     - medium
     - ``merged_axis`` merges slews closer than the axis merge of 0.5 ps before a table is
       written.
     - The committed macro's constraint axes (``make macro``).
   * - 64
     - The reduced SPEF's ``*RC`` holds one value a sink, while the product's wire delay depends
       on the slew and has a direct term.
     - medium
     - The reduced SPEF is not built (``plan:spef``); it must say which delay ``*RC`` holds.
     - ``plan:spef``.
   * - 65
     - A fault that flips the sign of m2 flips m3 as well and leaves the span of the moment
       vectors alone, so only the realisability check can see it.
     - medium
     - ``reduce`` refuses a node whose reduced m1, m2 or m3 leaves its own by one part in a
       million. The m2-sign fault is not built (``plan:fault:m2-sign``).
     - ``Reduce.EveryNetOfTheFiveCasesReducesWithItsMoments``.
   * - 66
     - gen-case's fault margins keep the ramp two-moment metric while the macro uses the reduced
       model.
     - low
     - Not mended; ``doc/wires.md`` says so.
     - ``FaultMargin.Rb4x2PairMarginHoldsToNgspice`` holds the margins to ngspice.
   * - 67
     - The wire model takes the rise thresholds for a falling edge and the delay at 50 percent.
     - low
     - The kit's rise and fall thresholds are equal, so nothing changes here. A header whose
       thresholds differ is not refused yet.
     - None yet.

A doubt raised without a shown case, that a fixed 7 ns transient may not settle at the slow
corner, is met by stop times that follow from each run's slew and load (``doc/method.md``). A
measure that finds no crossing is an error.

The review of the reduced model raised doubts without a shown case: overflow of the closed form
at slow ramps (the response after the ramp is written as one decaying term, so none arises), the
tolerances of the two searches (a crossing to one part in a billion, an inverse slew to one part
in a million million), that no reduced response was proven to cross a level once, and the port
stimulus of ``signoff``, which the reference's flat runs do not share.

The review of the wire side raised five more doubts without a shown case: a slew derate other
than 1 applied twice in the sink slew, the extrapolated sg13g2_lgcp_1 table on rb32x5's word
clock, the cells' share of the resistance-unit margin (about 2 ps on rb2x2's 35.07 ps by the
reviewer's estimate), the variable order of the kit's constraint templates, and whether AQ and SO
share sg13g2_ebufn_2's load axis. The kit's derate is 1, so the first cannot show here. The
others are checked when the macro's tables are built.
