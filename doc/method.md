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
| combinational | sg13g2_buf_8 (A to X), sg13g2_ebufn_2 (A to Z, TE_B held at 0) | input threshold to output threshold for `cell_rise` and `cell_fall`, and output slew between the slew thresholds |
| three_state_enable | sg13g2_ebufn_2 (TE_B falling) | as above, with Z starting at the other rail: one instance has A = 1 and Z starting at 0 V, a second has A = 0 and Z starting at vdd |
| three_state_disable | sg13g2_ebufn_2 (TE_B rising) | defined below, with the output's transition as the pull moves it |
| pin capacitance | every input, and Z with TE_B = 1 | charge over swing |

Liberty's `cell_rise` of a three-state enable arc is the Z to 1 transition and `cell_fall` the Z to 0 transition. For a disable arc `cell_rise` is 0 to Z and `cell_fall` is 1 to Z. The enable arc is `negative_unate` and the disable arc `positive_unate`, because TE_B is active low.

### Three-state disable

A disabled output does not move by itself, so the disable delay is measured against a resistive pull to the other rail. For the 0 to Z side, one instance holds Z low with A = 0 against a 20 kOhm pull-up and the load. Before the edge Z sits at a held level a little above 0 V. When TE_B rises, the driver turns off and the pull-up starts to charge Z. We record the time from TE_B's input threshold until Z has moved 10 percent of the swing above its held level.

Part of that time is the pull's own RC, which says nothing about the cell. A second instance, disabled throughout, starts at the same held level (set by `.ic` from an operating point of the first) with the same pull and load, and we record the time it needs to move the same 10 percent. The disable delay is the first time less the second, so it is the time the driver takes to let go. The 1 to Z side is the same with A = 1, a 20 kOhm pull-down and Z moving 10 percent below its held level.

The definition is compared in a unit test with a hand calculation. An ideal three-state driver, whose output switch opens exactly 30 ps after TE_B crosses its threshold on the pull-down side and 60 ps after it on the pull-up side, is put in place of the cell in the same deck. The measured 0 to Z delay must be within 1 ps of 30 ps and the 1 to Z delay within 1 ps of 60 ps, which catches a factor of 2 and a swapped edge. Once let go, that output follows the pull alone, so both of its transitions must be within 1 percent of R C ln 4 (the 20 and 80 percent thresholds).

The transition tables of a disable arc hold the output's transition between the slew thresholds as the pull moves it after the driver has let go, from the same run. They describe the pull of the definition more than the cell, and a bus keeper or another driver sets the real transition of a released net. `signoff` does not simulate disable arcs, so this definition and its test are the only check on them.

### Pin capacitance

The pin is driven by a ramp up and back down, at the middle slew of the cell's first arc, with its output open and the other inputs held. The charge the source delivers over each edge, including the time the cell takes to settle, divided by the supply, gives `rise_capacitance` and `fall_capacitance`. `capacitance` is the larger of the two.

## Grid refinement

Each arc starts from the kit's own index values for that timing group (seven slews and seven loads). Every round simulates the grid and the midpoints of every interval: the edge midpoints along each axis and the cell centres. At each midpoint, the simulated value is compared with the value interpolated from the grid (linear along a grid line, bilinear at a centre). The target is 2.5 percent of the simulated value or 1 ps, whichever is larger, which is half the sign-off bound of 5 percent or 2 ps.

An interval is split when an edge midpoint on it is over target in any table of the arc. A centre over target whose two intervals are both unsplit splits the axis whose edge midpoints around that cell are worse, and both when they are equal. The midpoint becomes a grid point, and it was already simulated, so a split costs no extra run. Refinement stops when a round splits nothing. An axis stops at 16 points. A table that reaches the cap with a midpoint still over target is a miss: it stands in `signoff/pending` as a `grid:` row with its measured ratio, and `cibank cells --pending` fails when a miss has no row or a row has no miss. An arc whose miss exceeds the sign-off bound itself (twice the target) is left out of the library.

## Limits of the method

The held level of a disabled output is set by the 20 kOhm pull and the cell's on-resistance, so a different pull would move the disable delay by a few picoseconds. The pull is part of the definition and is never changed to meet a bound.
