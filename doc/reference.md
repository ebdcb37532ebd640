# The reference

`cibank reference` holds the macro's Liberty to flat transistor-level runs of the whole block, at the case's unseen points (unseen.toml), which no table, fit or refinement used, and at the probe points of a file that `--probes` names. The flat netlist is the one `signoff` simulates: every instance of block.v with the kit's transistor netlist, joined by the full RC trees of wires.sp. A testbench puts every input port on a source of its own and loads every output port, so one transient times every bit at once, each bit with its own data source.

    build/cibank reference --kit ihp-sg13g2 --case tests/cases/rb4x2 --liberty lib/rb4x2_typ.lib \
        --cell-library lib/sg13g2_cibank_typ.lib --pending signoff/pending --benches clock,enable

The command prints one `name = value` line a figure on standard output and its log on standard error. Nothing is printed until every named bench has run, so a run that stops (a failed ngspice run, a measure that finds no crossing, a table the Liberty lacks) prints no figure and exits non-zero with the deck's path in the message. The deck templates are decks/reference.sp.in and decks/reference_pull.sp.in. Each includes a header with the models and corner, and the flat netlist. Under `signoff` those are `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`; run alone, the command writes a header from the kit's corner and the flat netlist from the case into its work folder.

## Benches

| Bench | Arcs | Side states | Figures |
|---|---|---|---|
| structure | none simulated | | `unrealisable_nets`, `missing_arcs` |
| clock | CLK to Q[k] and to SO, rising_edge | even bits rising and odd bits falling, the reverse, every bit rising, every bit falling | `clock_q0_pct` ... `clock_so_pct` |
| clear | RESET_B to Q[k] and to SO, clear | CLK low, CLK high | `clear_q0_pct` ... `clear_so_pct` |
| enable | OE_N to Q[k], three_state_enable | as for clock, by the data each bit drives | `enable_q0_pct` ... |
| disable | OE_N to Q[k], three_state_disable | as for clock, by the level each bit holds | `disable_q0_pct` ... |
| latch | A[j] to AQ[j] while ALE is high, and ALE to AQ[j] | as for clock, over the two address bits | `latch_data_aq0_pct`, `latch_gate_aq0_pct` ... |
| setup, hold | D[k] at storage k and SI at the scan bit, to CLK | each bit's own data edge | `setup_d0_failed_pairs` ... `hold_si_failed_pairs` |
| we | WE setup and hold to CLK at the clock gate's GATE and the scan bit's D | | `we_setup_failed_pairs`, `we_hold_failed_pairs` |
| se | SE setup and hold to CLK at the scan bit, capturing a 1 and a 0 | | `se_setup_failed_pairs`, `se_hold_failed_pairs` |
| recovery, removal | RESET_B to CLK at every storage flop and the scan bit | | `recovery_failed_pairs`, `removal_failed_pairs` |
| address | A[j] setup and hold to ALE falling at the address latches | | `address_setup_a0_failed_pairs` ... |
| pulse | the ALE high pulse, the RESET_B low pulse and both CLK pulses | | `pulse_ale_failed_pairs`, `pulse_reset_b_failed_pairs`, `pulse_clk_failed_pairs` |

A delay figure is the worst error over the points and the four tables (cell_rise, cell_fall, rise_transition, fall_transition) in percent of the bound, 5 percent of the simulated value or 2 ps, whichever is larger. A figure of 100 is on the bound. Each table is judged against the slowest side state that was simulated, which is what a table without a `when` must give, and the fastest state's error is printed beside it as `<name>_fastest_pct` and gates nothing. The side states are the few listed above, chosen because they move the arcs most in the flat block (what the other flops store moves the word clock's load, and the clock level moves the clear arc), not every state of thirteen inputs. With `--each-bit-alone` the delay benches add each bit rising or falling alone against all the others, so that each edge also meets the others stored at the opposite level; `make reference` does not run them, because they triple its cost. The worst is taken over the points, never the median.

The structure bench counts the nets of wires.spef that fail the realisability check, with the receivers' pin capacitances of the cell library in each tree, and the arcs that the block implies but the Liberty lacks. An arc left out by a `macro:` row of signoff/pending is not missing; every other absent arc is. A bench skips the arcs that signoff/pending leaves out, with a line in its log, and prints no figure for them.

## Probe points

A probe file adds points where a finding showed that the drawn points leave part of a table unjudged. tests/cases/rb4x2_probes.toml holds two delay points, both into 8 fF, because every drawn delay point carries 56 fF or more and none lies in the first interval of the Q[k] load axis. The first has an OE_N slew of 2200 ps, where Q[0]'s enable delay bends between the loads at slow OE_N edges. The second has an OE_N slew of 30 ps, in the first interval of the slew axis, where read_port_0's TE_B follows OE_N closely and every read port's TE_B waveform has the far end's slow tail. The file holds `[[delay]]` points (place, `slew_ps`, `load_ff`) and `[[constraint]]` points (place, `data_slew_ps`, `clock_slew_ps`), as unseen.toml does; a missing or garbled file stops the run. Probe points are numbered after the unseen points (points 7 and 8 for rb4x2). `make reference` runs them after the unseen points, `--sample` runs the unseen sample point alone, and `--probes-alone` runs the probe points alone, with the side states that `--sample` or a full run gives. No table, fit or refinement reads the probe file.

## Delay testbenches

Each testbench first resets every flop, then captures a known state with an untimed CLK pulse of 1 ns, and moves the data ports 1.6 ns after that edge, past the clock tree's insertion delay and the flops' hold. The timed edge comes when the block has settled. Delays run from the input port's 50 percent point to the output port's, and transitions between the header's slew thresholds at the output port. Every output port carries the point's load. A load on AQ or SO, whose tables end at 300 fF where the seed axis of the unseen points ends at 604.5 fF, moves to the interval at the same share of the output's own axis, the last interval kept last, at the same fraction of it, so that it stays off the grid.

The enable testbench follows the cell library's enable arc. Each bit first drives its output to the rail it will leave, OE_N disables the read ports, the flops take the new data, and a bus pull of 1 kOhm holds each output where it was until 200 ps before OE_N's ramp starts to enable the ports again, however slow that ramp is.

The disable testbench follows the cell library's disable arc. Each output is driven against a 20 kOhm pull to the other rail when OE_N rises. The delay is the time until the output has moved 10 percent of the swing from its held level, less the time the pull alone needs to move it as far. The pull alone comes from a second deck (reference_pull.sp.in), in which each read port is disabled with its A at the held level, drives its own output wire subcircuit from the flat netlist with the same load and pull, and starts at the held level that the block's run measured. The transition is the pulled output's own, between the slew thresholds.

## Constraint pairs

A constraint is decided at each unseen constraint point by two flat runs, at the table value plus and minus 5 ps. The safe side must work and the unsafe side must fail; a pair that does not separate is a miss, and the log names the side that failed. Every output port carries 5 fF in these runs, the load at which the macro's constraints are defined. A first run with each data edge far from the clock edge gives each flop's reference clock to Q, from its own CLK pin to its own Q pin. A flop works when its own Q crosses half the supply in the captured direction by its CLK pin time plus 1.1 reference delays, and ends within 10 percent of the new rail four reference delays after the later test edge, as the macro's constraint bisections judge it. Before the measured edge a flop holds the complement of what the test makes it capture: the new data for a setup, the old data for a hold. SE is high in these runs, so that the scan bit takes SI.

The other classes take the cell library's own rule for them. The clock gate is judged at its own GCLK: by push-out where GCLK must pulse, and by a glitch under 10 percent of the supply where it must stay low, each until at least 2 ns after CLK's crossing at the clock gate, where the cell library's rule takes CLK's high phase to end. A removal is judged by each flop holding its reset value within 10 percent of the supply, an address latch's setup by the D-to-Q push-out while GATE is open and its hold by Q keeping the held value after GATE closes, and a pulse width by the rule of the receiving cell's own pulse width. Where the macro's table is the worst of several receivers (WE at the clock gate and the scan bit, RESET_B at every flop, the pulse widths), the safe side must work at every receiver and the unsafe side fail at one at least.

## Sign-off and CI

`signoff/rb4x2.toml` runs each bench as a `[[bench]]` with `command` and `cell = "rb4x2"`, and one `[[spec]]` row a figure: a delay figure at most 100, a count at most 0. These rows are accuracy gates and never stand on signoff/pending. In CI the benches run a fixed sample (`--sample`): the first delay point and the second constraint point, with the two mixed side states of the clock, enable, disable and latch benches, which give every bit both edges, and both clock levels of the clear bench. The `enable_probe` bench runs the enable bench at the probe points alone (`--probes-alone`) with the same two side states, and its rows `enable_probe_q0` to `enable_probe_q3` hold each bit's enable arc there. `make reference` runs every bench at every point with the four side states on the committed macro, and with `--check` it exits non-zero, after printing, when a figure is outside its bound. `make reference-listed` runs the disable, setup and hold benches on CI's committed sample, which keeps the arcs that signoff/pending leaves out of the macro, for the figures that their rows quote.

Because there is one bench a class, a `[[fault]]` whose `fails` names one row makes `signoff` run that class alone in the fault's copy. The downto fault names `enable_q0`: with bit 0's tables on the top bit, Q[0] carries bit 3's enable arc, whose OE_N wire is the longest.

## Figures

The table holds the figures of three kinds of run. The delay classes come from the committed macro, whose wires use the reduced model and whose port-fed stages run behind it (sections Stages of the macro document and Metrics of the wire document): `build/cibank reference ... --pending signoff/pending --benches clock,clear,enable,latch --probes tests/cases/rb4x2_probes.toml` at the six unseen points and the two probe points with the four side states (1781 s on two jobs, 58.85 core-minutes of ngspice). That run read the sample of `make macro-sample`, whose delay, slew and enable tables are those of lib/rb4x2_typ.lib value for value. The structure class and the constraint classes whose tables the macro keeps come from the same command with `--benches structure,address,pulse,we,setup,hold,se,recovery,removal` on lib/rb4x2_typ.lib (340 s on eight jobs, 34.83 core-minutes). The disable and D[k] classes, whose tables signoff/pending leaves out of the macro and the sample keeps, come from `make reference-listed` on lib/sample/rb4x2_typ.lib as committed (383 s on eight jobs, 44.68 core-minutes). The other classes that signoff/pending leaves out were judged by earlier runs on the macro as it stood before the arcs they found outside their bounds left it; those tables are not in the macro, and their counts describe the tables of those runs. A delay figure is the worst over the points and four tables in percent of the bound; a constraint figure is the count of pairs that fail to separate, of 12 for a two-table class at six points (6 for recovery, removal and the pulses).

| Class | Figures | Outcome |
|---|---|---|
| structure | unrealisable nets 0, missing arcs 0 | met |
| CLK to Q[0] to Q[3], SO | 53.3, 33.8, 30.8, 27.8, 44.8 | met |
| RESET_B to Q[0] to Q[3], SO | 53.2, 57.3, 52.5, 47.5, 13.1 | met |
| OE_N to Q[0] to Q[3], enable | 23.2, 40.1, 50.9, 60.4 | met |
| OE_N to Q[0] to Q[3], disable | 2891.6, 2425.4, 2377.9, 2373.4 | left out |
| A[0], A[1] to AQ, ALE to AQ[0], AQ[1] | 39.8, 43.2, 18.0, 20.9 | met |
| D[0] to D[3] setup | 9, 8, 8, 7 of 12 | left out |
| D[0] to D[3] hold | 12 of 12 each | left out |
| SI setup, hold | 8 and 9 of 12 | left out |
| WE setup, hold | 0 and 0 of the rise tables; 2 and 3 of 12 in the fall tables before they left | fall tables left out |
| SE setup, hold | 5 and 3 of 12 | left out |
| RESET_B recovery, removal | 1 and 6 of 6 | left out |
| A[0], A[1] setup and hold | 0 of 12 each | met |
| ALE high pulse, RESET_B low pulse | 0 and 6 of 6 | RESET_B's left out |

The slow probe point (point 7) is the worst of every enable figure and of every AQ figure, and the fast one (point 8) of CLK to Q[0] (its fall transition, 45.19 ps in the table against 46.43 ps) and of CLK to SO. At the fast probe point every bit's enable arc is within 15 percent of the bound (Q[0] rise 75.94 ps in the table against 76.23 ps in the block). The enable bench alone at the probe points (`--probes-alone`, four side states) found Q[0]'s enable there at 115.0 percent of the bound on the macro before the reduced model (fall 92.52 ps in the table against 87.48 ps), and at 86.0 percent for Q[0] and 101.2 percent for Q[1] on a sample whose wires used the reduced model but whose port-fed stages were driven by straight ramps.

The D[k] setup tables are left out of the macro, so the run on lib/rb4x2_typ.lib did not judge them; `make reference-listed` judged them on the sample. The clear arcs' fastest side state lies far under the table (its figures are 304 to 399 percent of the bound), as a table without a `when` may; those figures print beside the gated ones and gate nothing.

