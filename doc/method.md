# Characterisation method

Every number in a cibank Liberty file comes from an ngspice run of the kit's transistor netlist (`sg13g2_stdcell.spice`) with the MOS section of `cornerMOSlv.lib` that the corner table names. Units, thresholds, the slew derate, the supply and the temperature come from the header of the kit's sg13g2_stdcell Liberty of the same corner. Nothing is taken from the kit's tables.

## Runs

A deck is made from a template in `decks/` and covers several points of one arc with one model load. Its `.control` block steps through the points with `alterparam` and `reset`, runs `tran`, and prints each measure under its own name, with a `cibank_point` line before every point and `cibank_done` at the end. The runner gives each deck its own folder under `build/runs/`, a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2` and one ngspice thread. A run that fails, an analysis that ngspice aborts (such as `Timestep too small`), a measure that fails or a line that does not parse stops the job with the deck's path, and nothing is cached for it. ngspice goes on with the loop after an aborted transient and can exit normally, so the abort line alone fails the run.

Results are cached under a SHA-256 of the deck text, the full `ngspice -v` text and every file the run loads (the `.spiceinit`, the OSDI modules it names, the corner library with the includes of its section, and the cell netlist).

Input edges are straight ramps. A table's input slew is the time between the header's lower and upper slew thresholds divided by the slew derate, so a slew `s` is driven by a full-swing ramp of `s * derate / (upper - lower)`. With the typical header (20 and 80 percent, derate 1) a 60 ps slew is a 100 ps ramp.

Each run's length follows from its slew and load. Four calibration runs at the corners of the arc's seed grid, each with 20 ns to settle, give the largest delay at each corner and the fastest output edge at the least slew. A later run waits five of those delays, bilinear in slew and load between the corners, after each input edge. Its largest internal step is a thirtieth of the fastest edge at its load (linear in load), between 1 ps and 20 ps. A disable run also waits five pull time constants. Stop times are whole picoseconds. A measure that finds no crossing is an error, never a short run.

## Arcs

| Arc | Cells | Measurement |
|---|---|---|
| combinational | sg13g2_buf_8 (A to X), sg13g2_ebufn_2 (A to Z, TE_B held at 0), sg13g2_dlhq_1 (D to Q, GATE held at 1), sg13g2_lgcp_1 (CLK to GCLK, GATE held at 1) | input threshold to output threshold for `cell_rise` and `cell_fall`, and output slew between the slew thresholds |
| three_state_enable | sg13g2_ebufn_2 (TE_B falling) | as above, with Z starting at the other rail: one instance has A = 1 and Z starting at 0 V, a second has A = 0 and Z starting at vdd |
| three_state_disable | sg13g2_ebufn_2 (TE_B rising) | defined below, with the output's transition as the pull moves it |
| rising_edge | sg13g2_dfrbpq_1 (CLK to Q), sg13g2_sdfrbp_1 (CLK to Q and CLK to Q_N, SCE and SCD held at 0), sg13g2_dlhq_1 (GATE to Q) | defined below under clocked arcs |
| clear | sg13g2_dfrbpq_1 and sg13g2_sdfrbp_1 (RESET_B falling, Q from 1 to 0) | `cell_fall` and `fall_transition` only |
| preset | sg13g2_sdfrbp_1 (RESET_B falling, Q_N from 0 to 1) | `cell_rise` and `rise_transition` only |
| pin capacitance | every input, and Z with TE_B = 1 | charge over swing |

Liberty's `cell_rise` of a three-state enable arc is the Z to 1 transition and `cell_fall` the Z to 0 transition. For a disable arc `cell_rise` is 0 to Z and `cell_fall` is 1 to Z. The enable arc is `negative_unate` and the disable arc `positive_unate`, because TE_B is active low.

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

The largest internal step of a clocked deck is 0.9973 of the calibrated one. A quiet circuit steps at exactly its largest step, and after a source corner ngspice restarts with a tenth of it and doubles up, so its time points lie at the corner plus 1.5, 2.5 and more steps. When a later corner lies on that lattice, ngspice reaches it with a rounding error below its least step and aborts the run with a vanishing time step. The corners of a clocked deck lie on a picosecond lattice (whole-picosecond settle times and side ramp, and ramps of whole and half picoseconds at the kit's slews and their midpoints), and so would the time points at the clamped steps of 1 ps and 20 ps. The scaled steps of 0.9973 ps and 19.946 ps keep the two lattices apart.

### Pin capacitance

The pin is driven by a ramp to the other rail and back, at the middle slew of the cell's first arc, with its output open and the other inputs held. The charge the source delivers over each edge, including the time the cell takes to settle, divided by the supply, gives `rise_capacitance` and `fall_capacitance`. `capacitance` is the larger of the two.

The state of a sequential cell is set before the pin's first edge. A flop's RESET_B starts asserted and is released with the side ramp before the pin moves, except when RESET_B is the measured pin, which starts at 0 and so asserts it. The latch's GATE starts at 1, so it falls first and the latch is open at power-up. The clock gate's GATE is measured with CLK at 0, while its latch is open, and its CLK with GATE at 1, which the open latch holds before CLK first rises. The charge is counted from the pin's first edge, so the release of the reset is not part of it.

## Grid refinement

Each arc starts from the kit's own index values for that timing group (seven slews and seven loads). Every round simulates the grid and the midpoints of every interval: the edge midpoints along each axis and the cell centres. At each midpoint, the simulated value is compared with the value interpolated from the grid (linear along a grid line, bilinear at a centre). The target is 2.5 percent of the simulated value or 1 ps, whichever is larger, which is half the sign-off bound of 5 percent or 2 ps.

An interval is split when an edge midpoint on it is over target in any table of the arc. A centre over target whose two intervals are both unsplit splits the axis whose edge midpoints around that cell are worse, and both when they are equal. The midpoint becomes a grid point, and it was already simulated, so a split costs no extra run. Refinement stops when a round splits nothing. An axis stops at 16 points. A table that reaches the cap with a midpoint still over target is a miss: it stands in `signoff/pending` as a `grid:` row with its measured ratio, and `cibank cells --pending` fails when a miss has no row or a row has no miss. An arc whose miss exceeds the sign-off bound itself (twice the target) is left out of the library.

## Limits of the method

The held level of a disabled output is set by the 20 kOhm pull and the cell's on-resistance, so a different pull would move the disable delay by a few picoseconds. The pull is part of the definition and is never changed to meet a bound.
