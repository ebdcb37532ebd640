# Cases and wire models

The macro's timing depends on the wires inside the block as much as on the cells, so every case carries the full RC tree of each of its nets. `cibank gen-case` places the cells, routes every net and writes the case folder. The moment engine turns each net's tree into moments, delay and slew metrics and a pi model, and `make wires` holds those metrics to ngspice on every net of every case.

## Cases

| Case | W | K | Word clock to the far bit | Longest bit line | Nets | Use |
|---|---|---|---|---|---|---|
| rb2x2 | 2 | 2 | 1000 um | 400 um | 20 | CI's reserve case, with rb4x2's wires per bit |
| rb4x2 | 4 | 2 | 1000 um | 400 um | 26 | CI |
| rb8x3 | 8 | 3 | 1500 um | 800 um | 40 | study |
| rb16x4 | 16 | 4 | 2000 um | 1500 um | 66 | study |
| rb32x5 | 32 | 5 | 3000 um | 2500 um | 116 | study, scaling |

`make cases` writes all five into tests/cases/ with seed 1, and CI regenerates rb4x2 and compares it with the committed files (`make case-check`). Each folder holds the files below, each opening with a comment that names the command.

| File | Contents |
|---|---|
| block.toml | block name, seed, corners, routing layer, the cell of each role, and the ports with bus ranges and order |
| block.v | structural Verilog, one instance per cell |
| wires.spef | the full RC tree of every net, `*R_UNIT 1 KOHM` and `*C_UNIT 1 FF`, read by the models |
| wires.sp | the same trees as one SPICE subcircuit a net, in ohms and farads, read only by ngspice |
| unseen.toml | the fixed unseen points of the delay plane (input slew, load) and the constraint plane (data slew, clock slew), placed against the kit's seed axes |
| top.v | the top design for timed paths, with a launching flop on each D[i] and a capturing flop on each Q[i] |

## Floorplan and routing

The storage flops sit in one column, bit 0 nearest the clock gate. Their rows are spread with uneven gaps drawn from the seed, from a tenth of the clock length to the full clock length. Every net is routed on Metal2 as one spine from its driver with a branch to each sink. The word clock's spine runs up the column from the clock gate, so the far bit's clock wire is the longest. The D ports sit along the top of the block, so the far bits get short D wires where their clock branch is long, which widens both fault margins. Bit line lengths are drawn between 0.4 and 1 of the case's longest bit line, and each Q[i] wire makes up the rest of the way to the right edge. The clock trunk from sg13g2_buf_8 to the clock gate is half the clock length.

Every straight piece is split into equal segments of at most 10 um. A segment is one resistor with half its capacitance at each end. The per-micron values come from the kit's technology LEF at the layer's minimum width: `RESISTANCE RPERSQ` over the width, and `CAPACITANCE CPERSQDIST` times the width plus twice `EDGECAPACITANCE`. Metal2 gives 0.515 ohm and 0.09302 fF per um, so a 10 um segment is 5.15 ohm and 0.93 fF. The LEF has one set of values, which every corner uses.

wires.spef and wires.sp are written from the same segments by two writers that share nothing else. The SPEF writer sums each node's capacitance and writes kilohms and femtofarads. The SPICE writer writes each segment's resistor and two capacitors in ohms and farads. A reader that took the SPEF's kilohms as ohms would therefore move the models and leave ngspice where it was. Before the flat netlist of a block is written, every element line of wires.sp is parsed and each net's total resistance and capacitance is compared with its section of wires.spef. The totals may differ only by the rounding of the twelve significant digits that both writers print, a few parts in 10^11. The reference reads these totals with a small SPEF reader of its own, so a fault planted in the models' reader leaves the flat netlist on the true trees.

## Fault margins

gen-case computes the wire part of two planted faults' effects at every unseen constraint point and refuses a case that misses either limit.

| Fault | Margin | Limit |
|---|---|---|
| downto inverted | for each pair i and W-1-i, the difference of D setup's wire part (D wire delay less word clock wire delay) | 10 ps, twice the 5 ps bound of D setup |
| resistance read in ohms | the far bit's clock wire delay (trunk and word clock) less its D wire delay | 15 ps |

The D wires are driven at the point's data slew. The clock wires are driven at the slew of their driver cell, looked up in the rise_transition tables of sg13g2_buf_8 and sg13g2_lgcp_1 in the committed lib/sg13g2_cibank_typ.lib at the net's total capacitance. sg13g2_buf_8 takes the point's clock slew, and sg13g2_lgcp_1 the trunk's slew at its CLK pin. That table is extrapolated along its end interval where a net's capacitance lies beyond it (the word clock of rb32x5). Until the macro composes the cells' own share of each arc, the wire part stands for the whole effect. A second simulation holds one margin: ngspice drives rb4x2's word clock and the D wires of bits 1 and 2 at the slews gen-case used, and the margin rebuilt from the simulated delays is 21.41 ps against gen-case's 21.42 ps (`FaultMargin.Rb4x2PairMarginHoldsToNgspice`). The least margins of `make cases` were:

| Case | Least downto margin | Least resistance-unit margin |
|---|---|---|
| rb2x2 | 45.52 ps (bits 0 and 1) | 35.07 ps |
| rb4x2 | 21.42 ps (bits 1 and 2) | 37.52 ps |
| rb8x3 | 18.28 ps (bits 3 and 4) | 88.00 ps |
| rb16x4 | 20.70 ps (bits 7 and 8) | 168.66 ps |
| rb32x5 | 19.61 ps (bits 15 and 16) | 398.18 ps |

Each case has six unseen points in each plane: three interior points, one in the last interval of each axis, and one in each axis's widest interval past its midpoint. The axes are the kit's own seed axes: sg13g2_buf_8's input slews (the CLK port drives it) and sg13g2_ebufn_2's loads for the delay plane, and sg13g2_dfrbpq_1's setup data slews with sg13g2_buf_8's input slews for the constraint plane. A point is drawn at a random share of its interval, away from the ends and the midpoint, so no seed grid line or first midpoint holds it. Whether a point stays off the refined grid of the macro's tables can only be checked once those tables exist.

## Moment engine

An `RcTree` is built from a net's SPEF section, rooted at the driver pin, with each receiver pin's input capacitance from our own cell library added at its node. One pass from the leaves gives the downstream capacitance, and passes from the root give the transfer moments m1, m2 and m3 of every node, with m1 the negative Elmore delay. The driving-point admittance moments follow as y1 = sum C, y2 = sum C m1 and y3 = sum C m2.

A tree is realisable when every node has m1 < 0 < m2 and 2 m2 >= m1^2 (a variance that is not negative), and the admittance has y2 < 0 < y3 and 0 < C2 <= y1. A net that fails has no model, and gen-case and the wire study print the count of such nets.

## Metrics

| Metric | Sink delay or slew |
|---|---|
| Elmore | -m1 |
| D2M | ln 2 m1^2 / sqrt(m2) |
| ramp two-moment | the time at which the output reaches half the swing, less half the ramp time |
| two-moment slew | ln 4 sqrt(2 m2 - m1^2), added to the input slew in quadrature |
| Elmore slew | ln 4 times the Elmore delay, added to the input slew in quadrature |
| reduced | the 50 percent delay and the slew of the node's response to the input ramp, from the tree's three-pole reduced model |
| pi | C1 = y1 - C2 at the driver, R = -y3^2 / y2^3, C2 = y2^2 / y3 (O'Brien and Savarino) |

The reduced model is the product's. The tree, with an ideal source at its root, is projected by congruence onto the span of its first three moment vectors, as PRIMA (Odabasioglu, Celik and Pileggi) reduces a network. The projected conductance and capacitance stay symmetric and positive definite, so the model's three poles are real and negative, and every node keeps its own m1, m2 and m3. A node's response to a straight ramp is then the ramp plus three exponential terms in closed form. We find its crossings by a scan and a bisection. The sink delay is its 50 percent point less the input's, and the sink slew is the time between the header's slew thresholds divided by the slew derate. A Liberty slew S becomes a straight ramp of full-swing time T = S times the derate over the difference of the header's slew thresholds, so a 60 ps slew between 20 and 80 percent is a 100 ps ramp.

The sink slew comes from the same response as the delay, so it is not the input slew and a wire slew added in quadrature. This matters at the near-end sink of a port-driven tree. Its response follows the input closely and then the far end's slow tail, whose spread the second moment describes. At read_port_0:TE_B of rb4x2, with an 18.6 ps slew at OE_N, ngspice gives a sink slew of about 22 ps. The reduced model is within 0.4 ps of ngspice at that sink and at read_port_3, while the two-moment slew gives 41.3 ps (`ReducedModel.MatchesNgspiceAtTheNearAndFarEndOfOeN`). On a 600 um Metal2 line with 3 fF at its end the reduced model is within 0.5 percent of ngspice for a step and for a 200 ps slew (`RampMetric.MatchesNgspiceOnA600MicrometreMetal2Line`).

The study keeps the ramp two-moment metric. It takes the tree's impulse response as a log-normal density with the node's mean (-m1) and variance (2 m2 - m1^2). The input ramp's derivative is a uniform density over the ramp time, so the output's derivative is the two convolved, and its mean and variance are the sums of the ramp's and the tree's. We solve for its 50 percent point. For a step this is the log-normal's median m1^2 / sqrt(2 m2), which lies 2 percent above D2M. For a slow ramp it tends to the Elmore delay. On the same 600 um line it agrees with ngspice within 3 percent for a step and within 0.5 percent for a 200 ps slew. The factor ln 4 of the two slew metrics comes from the header's 20 and 80 percent slew thresholds, as ln((1 - 0.2) / (1 - 0.8)), and the result is divided by the header's slew derate. gen-case's fault margins take their wire delays from the ramp two-moment metric.

## Wire study

`make wires` drives every net of every case in ngspice from wires.sp with an ideal ramp at three input slews, with each sink pin loaded by its input capacitance, and compares each sink's delay and slew with the metrics computed from wires.spef. It also simulates each net's driver cell twice in one transient, once into the net's pi and once into the full tree, and reports the pi's own loss at the driver pin. The results, with one histogram per metric, are in [wire_study.md](wire_study.md). The study's 423 decks (268 wire decks of three slews and 155 pi decks) took 9.9 core-minutes of ngspice in a first run without a cache. The run that wrote the report simulated all 423 again without a cache, in 13.0 core-minutes beside a macro build on the same machine.

The run at the revision that wire_study.md names shows three things. First, the reduced model holds every sink of rb2x2 to rb16x4 within 5 percent or 2 ps of ngspice in delay and slew, and misses one delay of rb32x5 (OE_N at read_port_1's TE_B at a 50 ps slew, 1.84 times the bound). Of the moment metrics, the ramp two-moment delay has the smallest median error and the fewest sinks over the bound on every case, although D2M has the smaller worst error on rb16x4 and rb32x5. Second, every moment metric misses badly at the near-end sinks of heavily loaded, port-driven trees (OE_N and RESET_B, and the word clock of the larger cases). There the response rises quickly to part of the swing and then follows the far end's slow tail, so the 50 percent point comes far earlier than the mean that two moments describe. On rb32x5 the OE_N net is 24.6 mm of Metal2 with 2.3 pF, and read_port_0's TE_B crosses 50 percent long before the Elmore delay. Third, the pi model's own loss at the driver pin is small, under 0.6 ps in delay and 3.4 ps in slew on every net, because our driver cells' output resistance is much larger than the wires' resistance. Each metric that misses the bound of a macro arc at some sink stands in signoff/pending as a `wires:` row with its counts.
