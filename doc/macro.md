# The macro

`cibank macro` turns one case of tests/cases/ into one Liberty macro cell with bused ports, a Verilog stub and the flat netlist that `signoff` simulates against it. Every table is composed bit by bit from runs of the kit cells and from the wire models of the case's SPEF. CI builds rb4x2 at the typical corner with `make macro`:

    build/cibank macro --kit ihp-sg13g2 --corner typ --case tests/cases/rb4x2 \
        --cell-library lib/sg13g2_cibank_typ.lib --out build/typ

| File | Contents |
|---|---|
| `build/typ/rb4x2_typ.lib` | library rb4x2_typ with the kit's typical header and the one macro cell |
| `build/typ/rb4x2.v` | the Verilog stub, with the ports in block.v's order and the same ranges |
| `build/typ/rb4x2.sp` | the flat netlist: every instance of block.v with the kit's transistor netlists, joined by the full RC trees of wires.sp |
| `build/typ/rb4x2_typ.json` | every composed table, stage table and constraint run, for the tests and the report |

The text of all four files is made before any of them is written, so a build that stops at a check of the Liberty writer or of the flat netlist writes none of them.

`make macro` writes the whole macro into `build/macro/` and `make macro-library` copies its Liberty to `lib/rb4x2_typ.lib`, where it is committed and where `signoff run signoff/rb4x2.toml` judges it. The per-instance constraint bisections cost far more than CI's budget, so CI builds a fixed sample with `make macro-sample` (`--sample`): every delay, slew, capacitance and pulse width table and, of the constraints, the storage flops' D setup and hold. It writes the flat netlist that `signoff` simulates into `build/typ/`, and `signoff`'s `[[rebuilt]]` holds the sample equal to its committed copy in `lib/sample/`. The downto fault's build remakes the sample with the patched writer from the copied cache and puts it where the judged Liberty stands, so that D[k] setup and the arcs on Q[k] read the swapped bits.

## Stages

A macro arc is a chain of stages. A stage is one cell arc simulated with the cell library's own deck template, with the deck's load capacitor replaced by what the cell drives in the block. Inside the block that is the pi model of the net (O'Brien and Savarino, from the net's admittance moments with the sink pins' capacitances in the tree), and the stage is measured at the driver pin. The net's three-pole reduced model then adds the wire from the driver pin to each sink, a delay and a sink slew, both read from the sink's response to the stage's output ramp ([wires.md](wires.md), section Metrics).

The last stage of an output arc drives the output wire's RC tree, from the case's SPEF, with the external load at the port end, and it is measured at the port. It runs at each load of the macro's load axis.

A stage that a port drives through a wire runs behind that wire: the read ports' enable and disable stages behind OE_N, the address latches' data and gate stages behind A[j] and ALE, and the storage flops' and the scan bit's clear stages behind RESET_B. The deck's ramp stands at the port, and the pin follows through a network of the sink's reduced model, one RC low-pass a pole and a behavioural source that sums them. The pin therefore sees the wire's own waveform and not a straight ramp of the same slew. The stage's slews are port slews, and its delays run from the pin's 50 percent point, so the composition adds the wire's delay from the reduced model as it does for every other stage. The waveform matters at the far sinks of OE_N, whose TE_B falls quickly to about 20 percent and then follows the far end's slow tail. We ran the reference's enable testbench at its 30 ps probe point (8 fF on every Q) three times, once as it stands and twice with read_port_1's TE_B cut from the OE_N tree and put on an ideal source. Behind its own TE_B waveform read_port_1's output rose 7.6 ps later than behind a straight ramp with the same 50 percent point and slew, and at the same time within 0.01 ps as behind the same waveform on the ideal source. So the shape of the waveform, not the tree's impedance, made the difference. These three runs are not part of the repository. The clock driver, which CLK reaches through 1.9 fF of wire, is driven by a straight ramp at the slew that the reduced model gives its pin. `AttachInput.NetworkInNgspiceGivesTheReducedModelsResponse` holds the network in ngspice to the reduced model's delay and slew at read_port_1's TE_B.

Every stage runs at exactly the input slews that the macro's slew axis gives it, so the composed tables read each stage only at its own points. The stages of the clock path (the clock driver, the clock gate and each storage flop's clock stage) are refined besides, so that a composition between the macro's points reads them within a stated error. Their slew axis gains the midpoint of every interval whose simulated midpoint differs from the linear interpolation by more than 0.2 ps in a delay, or by more than 0.5 ps or 0.25 percent in a transition, up to 24 points. A transition only feeds the next stage's input slew, which moves that stage's delay by a fraction of the change. `StageSweep.InterpolationAtAnUnseenSlewAddsUnderTheTarget` simulates sg13g2_buf_8 into a pi at a slew off its refined axis and holds the interpolated delay to the simulated one within 0.2 ps.

The stages into an output's tree start from the load axis that the cell library's refinement gave the cell driving the output (sg13g2_ebufn_2 A to Z for Q, sg13g2_dlhq_1 D to Q for AQ, sg13g2_sdfrbp_1 CLK to Q for SO), and are refined so that the output tables meet the cell library's target between their points, 2.5 percent of the simulated value or 1 ps, whichever is larger, with 16 points an axis.

- A stage into an output's tree that a port drives through a wire (the read ports' enable stages, the address latches' data and gate stages, the scan bit's clear stage) has its whole grid refined by the cell library's own rule (the characterisation method, section Grid refinement), from the macro's seven port slews. The output tables take the stage's refined port slews as their slew axis, so that the composed table reads the stage at its own grid points. The wire adds a delay that follows the port slew smoothly, so the composed table meets the stage's target between its points.
- A stage whose input slew comes from earlier stages (the read ports' data stages and the scan bit's clock stage) keeps the slews at which the composition reads it, and refines its load axis alone: every interval gains its midpoint where, at any of the stage's slews, the simulated midpoint misses the linear interpolation by more than the target in any table. Nothing before the last stage depends on the load, so a composed table misses by exactly the stage's own error at the same slew; judging that error against the stage's own delay rather than the composed one is the stricter of the two.

- The read ports' disable stages run at their seed grid alone, the seven port slews at sg13g2_ebufn_2's load axis: their tables are left out of the macro (section What the macro leaves out), and refining them took 1698 of the 3939 points of the output stages in a `cibank macro --sample` build of rb4x2 at typ that refined them.

An output stage at its cap with an interval still over target is a miss: the arcs composed from it are left out of the macro with the stage's worst midpoint as the reason, so that the reference's `missing_arcs` counts them until a `macro:` row lists them. In the build of lib/rb4x2_typ.lib (`cibank macro` at typ, as `make macro` runs it, with six jobs) no output stage reached a cap: the largest midpoint was 0.97 times the target (read_port_0's enable, cell_rise at a port slew of 485.10 ps and 6.931 fF). read_port_0's enable grid grew to 12 port slews by 11 loads, while the other read ports' kept nine slews and the nine loads. The clock driver's stage, whose own target is 0.2 ps, reached its 24 points with a midpoint 2.42 times that target; it stands in `signoff/pending`.

`LoadRefinementInNgspice.EnableStageAtSlowEdgesMeetsTheTargetOffItsGrid` refines sg13g2_ebufn_2's enable stage into Q[0]'s tree from the last slew interval (1263 to 2507 ps) and the first load interval (5.50 to 16.95 fF), and holds the interpolated values at 2200 ps and 8 fF, off every grid line, to a direct run within the target. The `LoadRefinement` tests hold both rules to an ngspice stand-in whose delays have a known knee in the load.

Run lengths and internal steps come from the cell library's own tables of the same arc, looked up at the stage's slews and at its load plus the network's capacitance, where a cell arc of the library calibrates by four runs.

| Stage | Cell arc | Drives |
|---|---|---|
| clock driver | sg13g2_buf_8 A to X | the clock trunk's pi |
| clock gate | sg13g2_lgcp_1 CLK to GCLK, GATE at 1 | the word clock's pi |
| storage k, clock | sg13g2_dfrbpq_1 CLK to Q | bit line k's pi |
| storage k, clear | sg13g2_dfrbpq_1 RESET_B to Q | bit line k's pi |
| read port k, data | sg13g2_ebufn_2 A to Z, TE_B at 0 | the tree of Q[k] and the load |
| read port k, enable and disable | sg13g2_ebufn_2 TE_B to Z | the tree of Q[k] and the load |
| address latch j, data and gate | sg13g2_dlhq_1 D to Q and GATE to Q | the tree of AQ[j] and the load |
| scan bit, clock and clear | sg13g2_sdfrbp_1 CLK to Q and RESET_B to Q | the tree of SO and the load |

The stages run in four batches, because the input slews of a stage come from the stage before it: the stages that ports feed, then the clock gate and the scan bit, then the storage flops, then the read ports. All the stages of a batch run their rounds together, so that the cores stay busy.

## Arcs

| Macro arc | Composition |
|---|---|
| CLK to Q[k], rising_edge | CLK wire, clock driver, trunk wire to the clock gate, clock gate, word clock wire to storage k, storage k's clock stage, bit line k's wire, read port k's data stage |
| RESET_B to Q[k], clear | RESET_B wire to storage k, its clear stage, bit line k's wire, read port k's data stage |
| OE_N to Q[k], three_state_enable and three_state_disable | OE_N wire to read port k, its enable or disable stage |
| A[j] to AQ[j], combinational, and ALE to AQ[j], rising_edge | the A[j] or ALE wire, the latch's data or gate stage |
| CLK to SO, rising_edge, and RESET_B to SO, clear | the clock path to the scan bit's CLK, or the RESET_B wire, and the scan bit's stage |
| minimum pulse width of CLK, ALE and RESET_B | the widest that any receiver needs at its own slew, from the cell library's pulse width tables, plus the difference of the leading and trailing edges' arrivals at that receiver |

Q and AQ read their banks (`ff_bank (IQ, IQN, 4)` and `latch_bank (IAQ, IAQN, 2)`) by a function on the bus group, `IQ` and `IAQ`. A function on each bit naming one bank bit reads differently in the two tools on an ascending bus: with `IAQ[1]` on AQ[0] OpenSTA reports a latch arc from A[0] and `signoff` expects one from A[1], and with `IAQ[0]` OpenSTA makes the arc combinational. With the bus-level function both read A[0] to AQ[0].

Each bus has its array type (`type (bus_D)` with its bit_width, bit_from, bit_to and downto) at the library level, between the table templates and the cell, where OpenSTA and Yosys both read it.

Each bit's delay tables are taken at their last stage's refined axes (section Stages). The tables of CLK to Q[k] and to SO and of RESET_B to Q[k] take as their slew axis the seven slews of the kit's sg13g2_buf_8 index, their load axis refined; their slew axis is not refined by composed midpoints, which stands in `signoff/pending`. The OE_N, A[j] and ALE tables and RESET_B to SO take the port slews of their stage's refined grid. Q[k] carries its own capacitance with the read port disabled, the output wire's capacitance and sg13g2_ebufn_2's Z capacitance of the cell library. The load index of every output table is the capacitance outside the pin, as `signoff` loads it. OpenSTA adds the pin's own capacitance before the lookup, so it reads the Q[k] arcs at a load heavier by 8.2 to 29.8 fF, where they are outside the bound at small loads. An input's capacitance is its net's total, wire and sink pins.

## Constraints

A constraint of the macro is the constraint of the cell instance that receives the pin, plus the data wire's delay to that instance, less the clock's arrival at it (a hold takes the opposite signs). Because the instance's push-out limit depends on what its output drives, each instance's constraint tables are bisected with its own output wire as a pi load, at the clock slews that the instance really sees, along the data slew at its pin.

The macro's constraints hold with 5 fF at every output port. A heavier load at the receiving flop's output lengthens its push-out limit and so moves the setup that the block shows.

| Macro pin | Instances | Related pin |
|---|---|---|
| D[k] setup and hold | storage k's D | CLK |
| WE setup and hold | the clock gate's GATE and the scan bit's D, the larger written at each point | CLK |
| SI and SE setup and hold | the scan bit's SCD and SCE | CLK |
| RESET_B recovery and removal | every storage flop and the scan bit, the worst written | CLK |
| A[j] setup and hold | address latch j's D, two-dimensional, at ALE falling | ALE |

The clock reaches every storage flop through sg13g2_buf_8 and sg13g2_lgcp_1, which regenerate the edge, so the clock slew at a flop moves by less than 0.5 ps over the whole CLK slew axis. Such a range is taken as one clock slew, its middle, and the table is bisected along the data slew there alone. The clock gate and the scan bit sit on the trunk and see a wider range, so their tables are bisected at the two ends of the range and interpolated linearly between them, and a bisection at the middle of the range, taken to 0.1 ps, must agree with the interpolation within 0.5 ps; a table that does not is a listed miss. The ends are bisected to the cell library's 0.5 ps, so up to 0.5 ps of a middle difference is the ends' own rounding. The data slew axis of every table is refined to the cell library's 1 ps target. ALE reaches the address latches through a wire and no buffer, so their tables stay two-dimensional and are refined as the cell library's are.

Each instance's table is seeded with the kit's four constraint slews of sg13g2_dfrbpq_1 as port slews, as they arrive at its pin, and a latch's table with the same four on both axes. The refined pin slews, mapped back through the data wire to the port slews that give them, are the constrained axis of the macro's table, so that the refinement serves the table that the macro publishes. The related axis is the macro's seven CLK slews, or a latch's refined GATE slews mapped back through the ALE wire. Where two instances feed one macro pin (WE), or every flop (RESET_B), the table takes the union of their axes and the larger value at each point.

The CLK axis of a flop's table, and the slew axis of each pulse width table, gain composed midpoints wherever the linear interpolation misses the constraint target of 1 ps. That costs no run, because the clock stages are refined and the clock gate's and scan bit's tables are interpolated in clock slew already. It matters because sg13g2_buf_8's delay bends over the top interval of the CLK axis (1263 to 2507 ps), by several picoseconds at its midpoint.

A macro constraint's judged window is four reference delays after the later test edge, where the cell library's is two, because the cells' outputs now carry their nets. The clock gate's window ends no earlier than 2 ns after CLK's crossing at its pin, as in the cell library (the characterisation method, section Definitions). A weak output settles slowly into such a load: sg13g2_lgcp_1 into the word clock's pi (111.8 fF in all) reached only 1.04 V of 1.2 V two reference delays after the edge, so no separation passed the end-level condition and its GATE setup could not be bisected.

## What the macro leaves out

An arc that `signoff`, the reference bench or our own second simulations find outside its bound is left out of `lib/rb4x2_typ.lib` by a row `macro:<corner>/<block>/<pin>/<related_pin>/<timing_type>` in `signoff/pending`, or with `/<table>` after it for one table of the group, which `cibank macro --pending` reads. A row that names no timing group of the build stops it. CI's sample keeps those arcs, so that the tests can hold them to the flat netlist, where each check of a listed arc must still miss until its row comes off. The reference (`doc/reference.md`) skips a listed arc and has no spec row for it.

| Left out | Why |
|---|---|
| CLK min_pulse_width | each receiver's width comes from the cell library's runs at 1 fF rather than with its own net; `signoff` finds the low pulse too short and `FlatCheck.ComposedClockPulseWidthHoldsInTheWholeBlock` the high pulse |
| D[k] setup_rising | the composed clock arrival at the flops is later than in the flat block by 5.1 to 13.6 ps, by the data the flops hold, so the composed setup is optimistic past the 5 ps bound (`FlatCheck.Composed*SetupOfOneBitHoldsInTheWholeBlock`) |
| D[k] hold_rising | the same clock arrival makes them pessimistic: every hold pair of `make reference` fails to separate, the data 5 ps on the unsafe side still keeping the old value |
| SI setup_rising and hold_rising | pessimistic past 5 ps at most unseen points (`make reference`) |
| Q[k] three_state_disable | the composed tables turn negative at large OE_N slews, where the flat block's disable delay is positive (up to 29 times the bound in `make reference`) |
| WE setup_rising and hold_rising, fall tables | the setup pessimistic and the hold optimistic past 5 ps at two and three of the six unseen points (`make reference`) |
| SE setup_rising and hold_rising | past 5 ps at five and three of the twelve pairs (`make reference`) |
| RESET_B recovery_rising and removal_rising | pessimistic past 5 ps, removal at every unseen point (`make reference`) |
| RESET_B min_pulse_width | the low pulse optimistic past 5 ps at every unseen point, for the same reason as CLK's (`make reference`) |

The figures of each row are in `signoff/pending`.
