# Characterisation method

Every number in a cibank Liberty file comes from an ngspice run of the kit's transistor netlist (`sg13g2_stdcell.spice`) with the MOS section of `cornerMOSlv.lib` that the corner table names. Units, thresholds, the slew derate, the supply and the temperature come from the header of the kit's sg13g2_stdcell Liberty of the same corner. Nothing is taken from the kit's tables.

## Corners

The library is written at the three corners of the first corner set, each with the MOS section and the kit header of its corner. `make library` builds all three into `lib/`, where they are committed, and `signoff` judges the committed files in CI. CI rebuilds a fixed sample at typ (the delay, slew and capacitance arcs of sg13g2_buf_8, sg13g2_dlhq_1 and sg13g2_lgcp_1) and holds it equal to its committed copy in `lib/sample/`.

| Corner | MOS section | Kit Liberty header | Supply | Temperature |
|---|---|---|---|---|
| typ | mos_tt | sg13g2_stdcell_typ_1p20V_25C | 1.2 V | 25 C |
| slow | mos_ss | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | mos_ff | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C |

## Runs

A deck is made from a template in `decks/` and covers several points of one arc with one model load. Its `.control` block steps through the points with `alterparam` and `reset`, runs `tran`, and prints each measure under its own name, with a `cibank_point` line before every point and `cibank_done` at the end. The runner gives each deck its own folder under `build/runs/`, a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2` and one ngspice thread. Each ngspice process gets SIGTERM when the cibank thread that started it ends, so a killed run leaves no ngspice behind. A run that fails, an analysis that ngspice aborts (such as `Timestep too small`), a measure that fails or a line that does not parse stops the job with the deck's path, and nothing is cached for it. ngspice goes on with the loop after an aborted transient and can exit normally, so the abort line alone fails the run.

Results are cached under a SHA-256 of the deck text, the full `ngspice -v` text and every file the run loads (the `.spiceinit`, the OSDI modules it names, the corner library with the includes of its section, and the cell netlist).

Input edges are straight ramps. A table's input slew is the time between the header's lower and upper slew thresholds divided by the slew derate, so a slew `s` is driven by a full-swing ramp of `s * derate / (upper - lower)`. With the typical header (20 and 80 percent, derate 1) a 60 ps slew is a 100 ps ramp.

Each run's length follows from its slew and load. Four calibration runs at the corners of the arc's seed grid, each with 20 ns to settle and a largest internal step of 5 ps, give the largest delay at each corner and the fastest output edge at the least slew. A later run waits five of those delays, bilinear in slew and load between the corners, after each input edge. Its largest internal step is a thirtieth of the fastest edge at its load (linear in load), between 1 ps and 20 ps. A disable run also waits five pull time constants. Stop times are whole picoseconds. A measure that finds no crossing is an error, never a short run. On the clocked arc of sg13g2_dfrbpq_1 the calibration at 5 ps gave delays within 0.02 ps and edges within 3 percent of a calibration at 1 ps, in a sixth of the time.

Every transient of every deck runs with a largest internal step a ten-thousandth short of the deck's step (`tran_lines` in `src/spice/transient.h`). ngspice adds each step to its time in floating point, so time points that land on a picosecond grid drift short of a stop or a breakpoint on that grid, and the vanishing last step aborts the transient with `Timestep too small`. The deck that shows this, the cause and the settings that were tried are kept in `tests/cases/timestep_abort/`. On that deck the shorter step moved Q's crossings by at most 0.013 ps.

The points of a round are spread over eight decks of at most twelve points (eight for constraint decks). The split follows from the method alone, so a run on another number of cores finds the same decks in the cache.

## Arcs

| Arc | Cells | Measurement |
|---|---|---|
| combinational | sg13g2_buf_8 (A to X), sg13g2_ebufn_2 (A to Z, TE_B held at 0), sg13g2_dlhq_1 (D to Q, GATE held at 1), sg13g2_lgcp_1 (CLK to GCLK, GATE held at 1) | input threshold to output threshold for `cell_rise` and `cell_fall`, and output slew between the slew thresholds |
| three_state_enable | sg13g2_ebufn_2 (TE_B falling) | as above, with Z starting at the other rail after a history described below: one instance ends with A = 1 and Z rising from 0 V, a second with A = 0 and Z falling from vdd |
| three_state_disable | sg13g2_ebufn_2 (TE_B rising) | defined below, with the output's transition as the pull moves it |
| rising_edge | sg13g2_dfrbpq_1 (CLK to Q), sg13g2_sdfrbp_1 (CLK to Q and CLK to Q_N, SCE and SCD held at 0), sg13g2_dlhq_1 (GATE to Q) | defined below under clocked arcs |
| clear | sg13g2_dfrbpq_1 and sg13g2_sdfrbp_1 (RESET_B falling, Q from 1 to 0) | `cell_fall` and `fall_transition` only |
| preset | sg13g2_sdfrbp_1 (RESET_B falling, Q_N from 0 to 1) | `cell_rise` and `rise_transition` only |
| pin capacitance | every input, and Z with TE_B = 1 | charge over swing |

The load index of sg13g2_ebufn_2's Z tables is the capacitance outside the pin. OpenSTA adds Z's own capacitance to it before the lookup.

Liberty's `cell_rise` of a three-state enable arc is the Z to 1 transition and `cell_fall` the Z to 0 transition. For a disable arc `cell_rise` is 0 to Z and `cell_fall` is 1 to Z. The enable arc is `negative_unate` and the disable arc `positive_unate`, because TE_B is active low.

### Three-state enable

An enabled output starts at the other rail, and the stacked nodes of the output stage (between the two series PMOS, and between the two series NMOS) must start from a state the cell can really be in. Each instance first drives Z to the rail it will leave, with TE_B at 0 and A at the other level. TE_B then rises to disable it, and 100 ps later A moves to the arc's level. A 1 kOhm pull, standing for another driver on the bus, holds Z at its rail for 1 ns and lets go 200 ps before TE_B falls with the point's ramp. The edge starts 1.41 ns into the run. Side edges use a 30 ps ramp.

An operating point with Z held by `.ic` gives the stacked node of a disabled ebufn_2 its steady leakage level (0.205 V at the fast corner), which the cell reaches only long after its output was last driven. The history above leaves it at 0.36 to 0.40 V. At the fast corner, a slew of 1263 ps and 17.4 fF, the operating point gave 62.97 ps and the history 58.21 ps, and `signoff`'s own history gave 58.39 ps. Holding Z for 3 ns instead of 1 ns moved the delay by 0.7 ps, and floating it for 1 ns instead of 200 ps by 0.02 ps.

### Three-state disable

A disabled output does not move by itself, so the disable delay is measured against a resistive pull to the other rail. For the 0 to Z side, one instance holds Z low with A = 0 against a 20 kOhm pull-up and the load. Before the edge Z sits at a held level a little above 0 V. When TE_B rises, the driver turns off and the pull-up starts to charge Z. We record the time from TE_B's input threshold until Z has moved 10 percent of the swing above its held level.

Part of that time is the pull's own RC, which says nothing about the cell. A second instance, disabled throughout, starts at the same held level (set by `.ic` from an operating point of the first) with the same pull and load, and we record the time it needs to move the same 10 percent. The disable delay is the first time less the second, so it is the time the driver takes to let go. The 1 to Z side is the same with A = 1, a 20 kOhm pull-down and Z moving 10 percent below its held level.

The definition is compared in a unit test with a hand calculation. An ideal three-state driver, whose output switch opens exactly 30 ps after TE_B crosses its threshold on the pull-down side and 60 ps after it on the pull-up side, is put in place of the cell in the same deck. The measured 0 to Z delay must be within 1 ps of 30 ps and the 1 to Z delay within 1 ps of 60 ps, which catches a factor of 2 and a swapped edge. Once let go, that output follows the pull alone, so both of its transitions must be within 1 percent of R C ln 4 (the 20 and 80 percent thresholds).

The transition tables of a disable arc hold the output's transition between the slew thresholds as the pull moves it after the driver has let go, from the same run. They describe the pull of the definition more than the cell, and a bus keeper or another driver sets the real transition of a released net. `signoff` does not simulate disable arcs, so this definition and its test are the only check on them.

### Clocked arcs

The rising_edge, clear and preset arcs share one deck template. The C++ side composes its sources, instances and measures for each cell, so that one template serves the flops and the latch. Each output is its own arc, with the load on that output and the other output open. An open complement is the slower case. On sg13g2_sdfrbp_1 an unloaded Q_N switches fast, and its Miller charge slows the node that drives both outputs, so Q's clock-to-Q delay at 18.6 ps and 39 fF is 291.0 ps with Q_N open and 280.7 ps with Q_N loaded as Q is. Q_N's delays do not depend on Q's load.

The power-up state never comes from the operating point. A flop starts with RESET_B asserted at time 0, which sets Q to 0, and releases it at the first edge time. The latch starts with GATE open and D at 0, so that Q is 0 by operation, and closes GATE at the first edge time. A rising_edge deck then stores 1 and 0 with two measured clock edges (for the latch, two GATE openings). The first gives `cell_rise` of Q (and `cell_fall` of Q_N), the second the other table. The clock moves with the point's ramps, and D moves in the middle of each low phase with the fixed side ramp of 30 ps, so it is half a settle time away from both clock edges. The settle time (five delays, as above) therefore also meets setup and hold. For sg13g2_dfrbpq_1 at the least slew and load, a settle time of 0.73 ns and one of 2 ns give clock-to-Q delays within 0.03 ps of each other, and for sg13g2_dlhq_1 0.8 ns and 4 ns agree within 0.3 ps.

A clear or preset deck releases the reset, stores 1 with a fast clock edge and moves the clock to the level of the side state before RESET_B falls with the point's ramp. The clear and preset arcs have no `when`, so the clock may be low or high while RESET_B falls, and the two cases take different paths through the cell. Both are simulated in the same deck as two instances, and each table takes the slower of the two at every point. The choice matters in both directions. For the sg13g2_sdfrbp_1 clear arc at 18.6 ps and 1 fF, CLK low is slower (237.9 ps against 229.3 ps), while at 2.5 ns and 300 fF CLK high is slower (1403 ps against 1267 ps). The level of D, and of SCD and SCE on the scan flop, moved these delays by less than 0.3 ps at the corners of the grid, so the decks hold D at the stored 1 and SCD and SCE at 0. For the same reason a clock arc of the scan flop is measured with SCE at 0. SCE at 1 with the data on SCD gave the same clock-to-Q delays to 0.001 ps at the four corners of the grid.

Each table of a clocked arc is the largest value of its side states, taken table by table. The slower delay and the slower transition can therefore come from different side states.

### Pin capacitance

The pin is driven by a ramp to the other rail and back, at the middle slew of the cell's first arc, with its output open and the other inputs held. The charge the source delivers over each edge, including the time the cell takes to settle, divided by the supply, gives `rise_capacitance` and `fall_capacitance`. `capacitance` is the larger of the two.

The state of a sequential cell is set before the pin's first edge. A flop's RESET_B starts asserted and is released with the side ramp before the pin moves, except when RESET_B is the measured pin, which starts at 0 and so asserts it. The latch's GATE starts at 1, so it falls first and the latch is open at power-up. The clock gate's GATE is measured with CLK at 0, while its latch is open, and its CLK with GATE at 1, which the open latch holds before CLK first rises. The charge is counted from the pin's first edge, so the release of the reset is not part of it.

## Constraints

Every setup, hold, recovery, removal and minimum pulse width is a bisection in ngspice. The timing groups of each cell are those that the kit's Liberty of the corner lists, with their constrained pin, related pin and table names, plus the low CLK pulse of a flop where the kit lists only the high one. Each table is seeded from the kit's index (four constrained slews by four related slews, or four pulse slews) and refined by the same midpoint rule as the delay tables, with a target of 1 ps.

### Definitions

A trial places the two pins' input-threshold crossings at the separation under test and judges the cell's own output, loaded with 1 fF, the least load of the kit's delay index of that output. The least load gives the shortest reference delay and so the tightest push-out allowance, and it keeps the tables free of the downstream net, as the kit's constraint tables are. One of four rules decides a trial.

| Rule | A trial passes when | Used for |
|---|---|---|
| push-out | the output is past its threshold at the trigger's crossing plus 1.1 times the reference delay, stays past it through the judged window, and ends within 10 percent of its new rail | flop setup and hold, recovery, the latch's D setup, the clock gate where GCLK must pulse, pulse widths |
| held value | the output stays within 10 percent of the supply of the rail it holds through the judged window | removal, the latch's D hold |
| glitch | GCLK stays below 10 percent of the supply through the judged window | the clock gate where GCLK must stay low |
| pulse height | GCLK crosses its threshold by the push-out limit and reaches 90 percent of the supply | the clock gate's CLK high pulse |

The judged window ends two reference delays after the later test edge. For the clock gate's GATE setup and hold it ends no earlier than 2 ns after CLK's crossing, where the method takes CLK's high phase to end: a latch that closes on GATE near its threshold can resolve after the window of reference delays and pulse or collapse GCLK then. At slow, with GATE rising at a slew of 1.7 ns and CLK at 60 ps, the hold bisected with the window of two reference delays was -453.5 ps, and a GCLK pulse started 284 ps after CLK's crossing at that separation; with the window ending 1, 2 and 4 ns after CLK's crossing it was -443.5 ps each time, and at typ -310.5 ps and -305.0 ps. The hold with GATE falling at the same slews moved by none of these windows (-318.0 ps at slow, -215.0 ps at typ). Each of these figures is one bisection of the point with the constraint deck at typ or slow, the window set in the method, in a test written for the choice and not kept.

The reference delay comes from a reference trial in which the other test edge is far away (2 ns before the trigger's ramp, or after the run). Setup is the smallest data-to-clock separation that passes, hold the smallest clock-to-data separation. Liberty's `rise_constraint` is the constrained pin rising and `fall_constraint` falling, and for a pulse width `rise_constraint` is the high pulse and `fall_constraint` the low one.

### Sequences

The power-up state never comes from the operating point. Power-up edges use the fastest slew of the kit's index and start at 50 ps, one every 400 ps, and the test edges start after the last of them. A flop is reset at time 0, and a 1 is stored by a clock pulse. The latch and the clock gate start with their latch transparent, where the operating point has a single solution set by the inputs.

| Table | Sequence | Rule, at the edge that triggers it |
|---|---|---|
| flop D setup | rise: D low, then D rises and CLK rises; fall: a CLK pulse stores 1, then D falls and CLK rises | push-out from CLK, Q takes the new value |
| flop D hold | rise: a CLK pulse stores 1 and D falls, CLK rises, then D rises; fall: D high, CLK rises, then D falls | push-out from CLK, Q takes the old value |
| SCD of the scan flop | as D, with SCE at 1 and D at the other level | as D |
| SCE of the scan flop | two instances, one storing 1 and one storing 0; the pin that SCE selects at the edge (the new one for setup, the old one for hold) holds the value to store, the other data pin the opposite | push-out at both Q outputs, and a trial passes only when both do |
| recovery | RESET_B low from time 0 and D at 1, then RESET_B rises and CLK rises | push-out from CLK, Q rises |
| removal | the same, with RESET_B rising after CLK | held value, Q stays at 0 |
| flop CLK high and low pulse | D at 1, CLK high for the pulse (or low, starting high) | push-out from the rising edge |
| flop RESET_B low pulse | a 1 stored, RESET_B low for the pulse, in two instances with CLK low and CLK high | push-out, Q falls and stays cleared in both |
| latch D setup | GATE high and D at the other level, then D moves and GATE falls | push-out from D's crossing, and Q keeps the value after GATE closes |
| latch D hold | the same start, GATE falls and then D moves | held value |
| latch GATE high pulse | GATE closed and D at 1, GATE high for the pulse | push-out from GATE rising, and Q keeps 1 after GATE closes |
| clock gate GATE setup | rise: GATE rises before CLK rises; fall: GATE falls before CLK rises | rise: push-out of GCLK; fall: glitch |
| clock gate GATE hold | rise: GATE low, CLK rises, then GATE rises; fall: GATE high, CLK rises, then GATE falls | rise: glitch; fall: push-out of GCLK |
| clock gate CLK high pulse | GATE high, CLK high for the pulse | pulse height |
| clock gate CLK low pulse | CLK high, GATE rises, CLK low for the pulse, then rises | push-out of GCLK from the rising edge |

A pulse pin is driven by the lesser (high pulse) or greater (low pulse) of two ramps, so a pulse narrower than its ramps becomes a triangle with the same threshold crossings. A select pin has to hold for either stored level, which is why SCE runs two instances in one transient. That is one bisection of one separation and not two bisections merged. Separate flops are never merged into one transient.

### Bisection

A deck's `.control` loop runs the trials of all its points with the models loaded once, moving the test edges with `alter` on the PWL sources. Each point starts from a seed with a bracket of 32 ps either side and closes it to 0.5 ps, which takes seven trials, and the table holds the passing end. The bracket widens only when both of its ends pass or both fail, and a point that needs more than eight widenings fails the run with no value. The first column of each table (the fastest constrained slew) is bisected in one deck from a seed of 0, each point extrapolated from the two before it, and later points take the bilinear interpolation of the points already known. The points of a deck with the same trigger slew share one reference trial. The bisection assumes that a trial passes at every separation larger than one that passes.

### Step limit

The largest internal step of a constraint deck is 5 ps, unless the class's step decision moves a crossing by more than 0.5 ps, and then it is 1 ps. The decision is made once for each table at the first point of its anchor: the bisected value at 5 ps is taken, and the output's crossing time at three fixed separations is simulated at 5 ps and at 1 ps. For a push-out class the separations are the bisected value and 1 and 2 ps beyond it, and the output's threshold crossing is timed. A held-value or glitch class has no edge on its passing side, so the crossing of its 10 percent limit is timed at 2, 3 and 4 ps on the failing side. Because the decision compares crossing times, a result grid of 0.5 ps does not hide a move just past 0.5 ps.

### Second simulations

Two constraint figures are held to a plain transient deck whose edge times the test writes in as numbers, in the unit tests `KitConstraint.SetupOfTheFlopHoldsInAPlainDeck` and `KitConstraint.HighPulseOfTheClockGateHoldsInAPlainDeck`: the D rising setup of sg13g2_dfrbpq_1 with D and CLK slews of 60 ps, and the CLK high pulse width of sg13g2_lgcp_1 at a CLK slew of 60 ps, both at typ. Each test bisects the point with the constraint deck, measures the reference delay again in the plain deck, and then places the edges 1 ps either side of the bisected value: 1 ps wider passes the rule and 1 ps narrower fails it. `signoff` re-simulates the flop's setup itself, but it finds no allowed input sequence for the clock gate's CLK pulse, so the plain deck is the only second simulation of that table.

`KitConstraint.HoldOfTheClockGateHoldsToTheEndOfALongRun` holds the committed GATE hold of sg13g2_lgcp_1 at a GATE slew of 1.7 ns and a CLK slew of 60 ps (the rise table at slow and typ, the fall table at slow) to a plain deck that reads GCLK to 5 ns after CLK's crossing: with GATE 5 ps on the safe side of the table GCLK keeps the rule, and 5 ps on the unsafe side it breaks it. `IdealConstraint.ClockGateIsJudgedUntilItsClockHighPhaseEnds` moves the window's end by 20 ps on an ideal gate whose GCLK pulses 1 ns late, and the hold moves by the same 20 ps.

### Constraints of the macro

The macro's constraints use the same sequences, rules and bisection per cell instance, with two differences (the macro document, section Constraints): each output carries its own net's pi instead of the 1 fF load, and the judged window is four reference delays after the later test edge instead of two, because a weak output settles slowly into its net.

## Grid refinement

Each arc starts from the kit's own index values for that timing group (seven slews and seven loads). Every round simulates the grid and the midpoints of every interval: the edge midpoints along each axis and the cell centres. At each midpoint, the simulated value is compared with the value interpolated from the grid (linear along a grid line, bilinear at a centre). The target is 2.5 percent of the simulated value or 1 ps, whichever is larger, which is half the sign-off bound of 5 percent or 2 ps.

An interval is split when an edge midpoint on it is over target in any table of the arc. A centre over target whose two intervals are both unsplit splits the axis whose edge midpoints around that cell are worse, and both when they are equal. The midpoint becomes a grid point, and it was already simulated, so a split costs no extra run. Refinement stops when a round splits nothing. A pulse width table has one axis and a few cheap points, so it splits only its worst interval in each round. Splitting every interval over target, as the grid tables do, spent the 16 points of the sg13g2_dfrbpq_1 CLK high pulse at typ along the whole axis and left a midpoint 5.5 ps off at a 49.7 ps slew, near the slew where the pulse becomes narrower than its ramps (an 83 ps ramp against a pulse of 92 ps at 49.7 ps, 135 ps against 114 ps at 80.8 ps). One split a round took the same table to 1.25 times its target, and the sg13g2_dlhq_1 GATE high pulse from 3.75 to 1.25 (both runs of `cibank cells --corner typ`, the first with every interval split). An axis stops at 16 points. A table that reaches the cap with a midpoint still over target is a miss: it stands in `signoff/pending` as a `grid:` row with its measured ratio, and `cibank cells --pending` fails when a miss has no row or a row has no miss. An arc whose miss exceeds the sign-off bound itself (twice the target) is left out of the library.

## Cost

Measured with ngspice 45 on this machine, one ngspice process a job, in the runs named in each row; a core-minute is a minute of ngspice time, summed over the runs.

| Part | Run | Core-minutes |
|---|---|---|
| delay, slew and capacitance arcs of the six cells at typ | `cibank cells --corner typ`, in three runs by cell | 67.7 |
| the same at slow | `cibank cells --corner slow --no-constraints` | 56.9 |
| the same at fast | `cibank cells --corner fast --no-constraints` | 63.2 |
| constraint tables of sg13g2_lgcp_1 at typ (6 tables) | `cibank cells --corner typ --cells sg13g2_lgcp_1 sg13g2_dlhq_1`, with the window of two reference delays | 34.7 |
| constraint tables of sg13g2_dlhq_1 at typ (5 tables) | the same run | 98.1 |
| constraint tables of sg13g2_dfrbpq_1 at typ (9 tables) | `cibank cells --corner typ --cells sg13g2_dfrbpq_1` | 224.7 |
| constraint tables of sg13g2_lgcp_1 at slow (6 tables) | `cibank cells --corner slow --cells sg13g2_lgcp_1 sg13g2_dlhq_1`, with the window of two reference delays | 81.4 |
| the same, the GATE setup and hold judged until 2 ns after CLK's crossing | `cibank cells --corner slow --cells sg13g2_lgcp_1 --replace-in lib/sg13g2_cibank_slow.lib` on 4 jobs, beside three other runs on 8 cores; the GATE hold rise, at the 1 ps step, took 118.5 | 228.7 |
| constraint tables of sg13g2_dlhq_1 at slow (5 tables) | the same run | 129.0 |
| constraint tables of sg13g2_lgcp_1 at fast (6 tables) | `cibank cells --corner fast --cells sg13g2_lgcp_1`, after a stopped run of the same tables had taken 33.8 | 28.6 |
| constraint tables of sg13g2_sdfrbp_1 at typ (17 tables) | `cibank cells --corner typ --cells sg13g2_sdfrbp_1`, the last of three runs; the first, stopped, had taken 528.0, and the second, stopped, was not timed | 263.8 |
| CI's sample: the arcs of sg13g2_buf_8, sg13g2_dlhq_1 and sg13g2_lgcp_1 at typ | the first three rows' runs, for those cells | 7.4 |

The plan's budget estimated about 100 core-minutes for all constraint tables at one corner, at about 49 points a table. The 1 ps target takes a two-dimensional table to 13 to 16 points an axis, 475 to 961 points, at about seven trials a point, and the classes that the step decision sends to 1 ps (the removal and RESET_B pulse of both flops, and three of the latch's four tables) cost three to four times as much a point. The three smaller cells came to 357.5 core-minutes at typ, and the scan flop, whose SCE tables run two instances a trial, to more than 790 core-minutes over its three runs. `make library` builds every constraint table unless `CONSTRAINT_CELLS_<corner>` on its command line names the cells; the committed libraries were built with the cells that their first lines name, and the tables they leave out stand in `signoff/pending` with these figures.

### Step decisions at typ

| Table | Rule | Largest move, 5 ps against 1 ps | Step |
|---|---|---|---|
| sg13g2_dfrbpq_1 D setup, rise and fall | push-out | 0.05, 0.02 ps | 5 ps |
| sg13g2_dfrbpq_1 D hold, rise and fall | push-out | 0.07, 0.07 ps | 5 ps |
| sg13g2_dfrbpq_1 RESET_B recovery | push-out | 0.04 ps | 5 ps |
| sg13g2_dfrbpq_1 RESET_B removal | held value | 0.81 ps | 1 ps |
| sg13g2_dfrbpq_1 CLK high and low pulse | push-out | 0.21, 0.05 ps | 5 ps |
| sg13g2_dfrbpq_1 RESET_B low pulse | push-out | 0.64 ps | 1 ps |
| sg13g2_sdfrbp_1 D setup, rise and fall | push-out | 0.06, 0.12 ps | 5 ps |
| sg13g2_sdfrbp_1 D hold, rise and fall | push-out | 0.18, 0.22 ps | 5 ps |
| sg13g2_sdfrbp_1 SCD setup, rise and fall | push-out | 0.05, 0.12 ps | 5 ps |
| sg13g2_sdfrbp_1 SCD hold, rise and fall | push-out | 0.18, 0.21 ps | 5 ps |
| sg13g2_sdfrbp_1 SCE setup, rise and fall | push-out at both instances | 0.13, 0.04 ps | 5 ps |
| sg13g2_sdfrbp_1 SCE hold, rise and fall | push-out at both instances | 0.18, 0.20 ps | 5 ps |
| sg13g2_sdfrbp_1 RESET_B recovery | push-out | 0.11 ps | 5 ps |
| sg13g2_sdfrbp_1 RESET_B removal | held value | 1.19 ps | 1 ps |
| sg13g2_sdfrbp_1 CLK high and low pulse | push-out | 0.28, 0.13 ps | 5 ps |
| sg13g2_sdfrbp_1 RESET_B low pulse | push-out | 0.69 ps | 1 ps |
| sg13g2_dlhq_1 D setup, rise and fall | push-out | 0.53, 0.41 ps | 1 ps, 5 ps |
| sg13g2_dlhq_1 D hold, rise and fall | held value | 0.56, 1.83 ps | 1 ps |
| sg13g2_dlhq_1 GATE high pulse | push-out | 0.14 ps | 5 ps |
| sg13g2_lgcp_1 GATE setup, rise and fall | push-out, glitch | 0.05, 0.14 ps | 5 ps |
| sg13g2_lgcp_1 GATE hold, rise and fall | glitch, push-out | 2.21, 0.24 ps | 1 ps, 5 ps |
| sg13g2_lgcp_1 CLK high and low pulse | pulse height, push-out | 0.10, 0.03 ps | 5 ps |

### Step decisions at slow

| Table | Rule | Largest move, 5 ps against 1 ps | Step |
|---|---|---|---|
| sg13g2_dlhq_1 D setup, rise and fall | push-out | 0.23, 0.19 ps | 5 ps |
| sg13g2_dlhq_1 D hold, rise and fall | held value | 0.53, 1.53 ps | 1 ps |
| sg13g2_dlhq_1 GATE high pulse | push-out | 0.05 ps | 5 ps |
| sg13g2_lgcp_1 GATE setup, rise and fall | push-out, glitch | 0.07, 0.18 ps | 5 ps |
| sg13g2_lgcp_1 GATE hold, rise and fall | glitch, push-out | 3.50, 0.16 ps | 1 ps, 5 ps |
| sg13g2_lgcp_1 CLK high and low pulse | pulse height, push-out | 0.03, 0.08 ps | 5 ps |

### Step decisions at fast

| Table | Rule | Largest move, 5 ps against 1 ps | Step |
|---|---|---|---|
| sg13g2_lgcp_1 GATE setup, rise and fall | push-out, glitch | 0.08, 0.62 ps | 5 ps, 1 ps |
| sg13g2_lgcp_1 GATE hold, rise and fall | glitch, push-out | 0.58, 0.25 ps | 1 ps, 5 ps |
| sg13g2_lgcp_1 CLK high and low pulse | pulse height, push-out | 0.15, 0.09 ps | 5 ps |

The latch's D setup rise moves 0.53 ps at typ and 0.23 ps at slow, and the clock gate's GATE hold rise 2.21 ps at typ, 3.50 ps at slow and 0.58 ps at fast, so the decision is made at every corner and not carried from typ. The clock gate's rows at typ and slow come from its rebuild with GCLK judged until 2 ns after CLK's crossing (`make library-cell CELL=sg13g2_lgcp_1` at each corner); with the window of two reference delays its hold rise had moved 0.21 and 0.51 ps. The fast rows are of that earlier window, whose rebuild stopped (signoff/pending).

## Limits of the method

The held level of a disabled output is set by the 20 kOhm pull and the cell's on-resistance, so a different pull would move the disable delay by a few picoseconds. The pull is part of the definition and is never changed to meet a bound.

The clock gate's CLK to GCLK arc is measured with GATE held at 1. `signoff` also simulates a side state where GATE falls while CLK is high, so that the latch holds 1, and there GCLK's fall transition is about 3 percent slower than our table at typ and slow. The delay moves by less than 0.2 ps.

A held-value or glitch trial takes the output's extreme over the simulated time points, so a peak between two points of at most 5 ps is read a little low.

A pin's capacitance is measured in one state of the other pins (a flop's CLK at 0, for example). Where `signoff` tries other states, the RESET_B capacitance of sg13g2_sdfrbp_1 lies 9 to 16 percent below every state it tries, within its factor of 1.35.
