# Timestep too small at a 1 ps step

`deck.sp` is a setup deck of one sg13g2_dfrbpq_1 at the typical corner (`mos_tt`, 1.2 V, 25 C), written in the style of the constraint decks. RESET_B is released by 200 ps. CLK rises at 1800 ps with a 100.5 ps ramp, so its last breakpoint lies on a half picosecond (1900.5 ps). D rises with the same ramp 93, 95 and 100 ps before CLK, one transient each, and falls again at 3000 ps. Q drives 10 fF. Each transient runs `tran $&step $&stop` with a 1 ps step and a stop on a whole picosecond. The flop captures at a separation of 92.8 ps and fails at 92.75 ps, so all three separations capture, and at 93 ps Q crosses 178 ps later than at 100 ps.

## What it shows

The first transient ends in `Timestep too small` at its stop, the second at the start of D's falling edge, and the third ends normally. For the first one ngspice prints:

    doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1.25e-24: trouble with node "vss#branch"
    tran simulation(s) aborted

ngspice then goes on with the loop, and the measures of an aborted transient still print because Q crosses before the abort. Because the last transient ends, ngspice exits with status 0 and prints no line starting with "Error", so the runner took this run as good until it was made to fail a run on these lines. When the last transient of a deck aborts, ngspice exits with status 1 and ends with `Error: incomplete or empty netlist`, which names no abort.

| Point | Separation | Stop | Abort | Last accepted time short of it | Q at 0.6 V |
|---|---|---|---|---|---|
| 0 | 93 ps | 2500 ps | at the stop | 6.37e-23 s (154 ulps) | 2275.801 ps |
| 1 | 95 ps | 3200 ps | at 3000 ps | 1.17e-22 s (283 ulps) | 2150.631 ps |
| 2 | 100 ps | 2200 ps | none | 3.14e-23 s (76 ulps) | 2098.169 ps |

The shortfalls were printed by a copy of the deck that also echoes the last time point after each measure.

## Cause

ngspice adds each step to its time in floating point. After a breakpoint in a quiet circuit it takes steps of 0.1, 0.2, 0.4 and 0.8 ps and then 1 ps steps, so after a breakpoint on a half picosecond the ideal time points fall on whole picoseconds, and the stop or a later breakpoint on a whole picosecond is one of them. Between 1.86 and 3.73 ns every addition of the 1 ps step rounds down by 1.07e-25 s, so the point meant to land there falls short by that much for each step since the breakpoint.

ngspice takes a time point as the stop only within 100 units in the last place (ulps) of it, which is 4.1e-23 s here, and drops a breakpoint only within 1e-22 s of it (ten least steps). A larger shortfall, which comes after about 390 steps at the stop and 940 steps at a breakpoint, is taken as one more step. The printed timestep of 1.25e-24 s is the least step of 1e-23 s (1e-11 of the largest step) cut by 8, the cut ngspice makes when a step does not converge, so both the step of the shortfall and the least step failed to converge. Last steps from 5e-21 s to 5e-17 s converged when the stop was moved that far past a landing point. Between 0.93 and 1.86 ns the additions round up, and a point beyond the stop or a breakpoint is cut back to it, so no abort comes from there.

With a 100 ps ramp (last breakpoint at 1900 ps) the three stops end normally with a last step of 0.5 ps. The product's own three-state enable deck of sg13g2_ebufn_2 (round 1, deck 4 of `cibank cells` at the typical corner) aborts in the same way in 2 of its 12 transients, at a stop and at the end of a 3660.5 ps ramp.

`landing.py` copies this stepping for every breakpoint on a lattice (0.1 ps up to 3 ns, 1 fs up to 30 ps) and counts the time points up to 6 ns that fall short of the next lattice time by more than ngspice's tolerance and by less than 5e-21 s. With the deck's step as the largest step it finds such points for 1 ps steps on both lattices, for 2 ps steps on the 0.1 ps lattice and for 5 ps steps (at stops only) on both, and none for 3, 4, 10 and 20 ps steps.

## Settings

The settings below were tried on a two-transient version of the deck (separations of 100 and 93 ps, stops at 2500 and 2580 ps, D without its falling edge), whose transients both abort at their stops, unless the table says otherwise.

| Setting | Aborts | Largest move of a Q crossing |
|---|---|---|
| `.options method=gear`, `maxord=1`, `trtol=1`, `trtol=100`, `chgtol=1e-16`, `chgtol=1e-12`, `reltol=1e-4`, `reltol=1e-2`, `abstol=1e-10` | both | |
| `.options minbreak=1e-16`, and 1e-18 and 1e-10 on the product deck | all, with no change at all | |
| `tmax` equal to the step, `tstart` of 1 ns | both | |
| `set ngbehavior` to `hs`, `hsa`, `lt` or `spa` | both | |
| `.options itl4=500` | one | |
| stops half a picosecond later | none, but both again when CLK's ramp is 100 ps | |
| a source with a breakpoint half a step before the stop (kept deck) | point 1 | 0 |
| largest step of 2^-40 s (0.909 ps) | none | 0.21 ps |
| largest step of 0.999 of the step (kept deck) | none | 0.019 ps |
| largest step of 0.9999 of the step (kept deck) | none | 0.013 ps |
| largest step of 0.99999 of the step (kept deck) | none | 0.044 ps |

The chosen setting is a largest internal step a ten-thousandth short of the deck's step, from `tran_lines` of the spice module. The deck's tran line becomes:

    let tran_tmax = step * 0.9999
    tran $&step $&stop 0 $&tran_tmax

For a 1 ps step, the ideal time points after a breakpoint then lie 1.49985 ps and further whole multiples of 0.9999 ps from it, which is never a whole number of femtoseconds, so the last step before a stop or a breakpoint on a 1 fs lattice is at least 0.05 fs long. `landing.py` finds no time point in danger with 0.9999 of 1, 2, 3, 5, 10 and 20 ps steps on either lattice, but finds some at stops on the 1 fs lattice with 0.9999 of a 4 ps step. A breakpoint half a step before the stop avoids the abort at the stop without moving any crossing, but it cannot help at a breakpoint inside the transient, where the kept deck's second point still aborts.

| Point | Q at 0.6 V as kept | With `tran_lines` | Move |
|---|---|---|---|
| 0 | 2275.801 ps | 2275.788 ps | -0.013 ps |
| 1 | 2150.631 ps | 2150.635 ps | 0.004 ps |
| 2 | 2098.169 ps | 2098.169 ps | 0 |

Three runs of each took 7.6 to 8.0 s as kept and 7.6 to 8.7 s with `tran_lines`, which also runs point 1 to its stop. The transients took 2533, 3242 and 2228 time points with `tran_lines` against 2525, 3025 (aborted) and 2227 as kept. Separations of 92.8, 92.9 and 93.5 ps with stops at 2800 ps moved by at most 0.017 ps. On the product's three-state enable deck the 48 measures moved by at most 0.0049 ps and both aborts went away.

At a 5 ps step the kept deck ends normally, and `tran_lines` moves the crossing of the 93 ps point by 0.53 ps. That crossing is 20.6 ps later at 5 ps than at 1 ps.

## Runs

The deck was run as the runner runs it, in its own folder with the kit's `.spiceinit`, `PDK=ihp-sg13g2` and `ngspice -b deck.sp` with ngspice-45. Five runs aborted the same two transients with the same lines. The unit test `TimestepAbort.KeptDeckAbortsAndTranLinesKeepItsCrossings` runs the deck through the runner as kept, where the run must fail naming `Timestep too small`, and with `tran_lines`, where its crossings must agree with those of the aborted run within 0.05 ps.
